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

Status: not built.
