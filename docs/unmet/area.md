# area: at most 0.04 mm2 (not measured)

Row `area` of `spec/relosc.toml`: the bounding box of the laid-out block, with dummies and
guard rings. The block is not laid out whole yet, so the row has no measured figure and is
on the unmet list as "not measured" (a row that is not measured never passes).

Cells laid out so far (`make layout` on 3733bb8, the commit that added these figures;
bounding boxes of the cells' GDS, whose areas the run prints through
`relosc.signoff.flow.area_um2`; the output is not committed): the op-amp in its
guard ring 5591 um2 (93.2 x 60.0 um), R with its dummies and tap ring 9310 um2
(88.4 x 105.3 um): (5591 + 9310) um2 = 0.0149 mm2 of the 0.04 mm2 before the capacitor
arrays, the one-shot, the bias, the divider, the comparators and the logic.

Hand estimate (`make hand`: `relosc.hand`, docs/hand-analysis.md as committed in 4deaa9b,
section Area budget): 0.0399 mm2 with a 70 % fill factor (27913 um2 / 0.7 = 39875 um2),
0.3 % under the specification's limit (spec/relosc.toml): the passives (R 6 MOhm of rppd,
C1 2.98 pF, C2 2.68 pF with its trim, C_P and the decoupling cmim) are most of it. The layout
issues (13, 18, 19, 20) measure it from the GDS bounding box.

Issue 27 (current sources that hold still, docs/architecture.md) added MOS: the cascodes of
the beta multiplier, of the PHI1 tail and sink, of the pbc line and of the PHI2 tail and sink,
the ncas2 leg, the feet of the pulse comparator and of the logic's keepers, and re-drew the PHI2
copies in 2 um fingers; and 0.5 pF of ncas2 decoupling and a 4.5 fF cmim at VCM. Their hand area
(`relosc.hand.issue27_mos_area_m2`: each device's drawn area by `relosc.analysis.mos_area_m2`
times a routing factor of 2, the re-drawn copies less their former size) is about 1000 um2; the
estimate is 0.0416 mm2 with every part side by side (`make hand`, docs/hand-analysis.md, section
Area budget). Where the area comes from: the kit's MIM rules (MIM.a to MIM.h and MIM.gR, in
`libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc` and `beol/6_11_mim.drc`) name no
layer below Metal5, so a cmim may cover transistors and their Metal1-4 wiring (its bottom plate
is Metal5, which is then not available for routing there). With the MOS rows (the fixed 3000
um2 and the issue's 1000 um2) under the cmim arrays (about 10800 um2 of cmim) the estimate is
0.0359 mm2, 10 % under the limit. The layout issues decide it from the GDS.

The op-amp as drawn on the issue-27 schematic (`python -m relosc.signoff.flow layout opamp` on
c08c93d, the sizes of e98b660; the run's printout is not committed): 7831 um2 (94.96 x 82.47
um) against 5591 um2 before, 2240 um2 more where the hand estimate allows about 1000 um2 for
all of issue 27's MOS. The column of its four cmim (cc, cnb2, the new 0.5 pF cnc2 and csoft)
sets the cell's height; the PHI2 sink's 2 x 71 fingers take three rows. With this op-amp the
side-by-side estimate is about 0.0416 + 0.0022 = 0.0438 mm2 (over the limit), and with the MOS
under the cmim arrays about 0.038 mm2: the block fits only with its cmim placed over circuits
(the op-amp's own caps column over its rows, or the op-amp under C1/C2). The timing-core and
whole-block layout issues decide it from the GDS.

Status: not built.
