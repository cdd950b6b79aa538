# area: at most 0.04 mm2 (not measured)

Row `area` of `spec/relosc.toml`: the bounding box of the laid-out block, with dummies and
guard rings. Nothing of `relosc` is laid out yet, so the row has no measured figure and is
on the unmet list as "not measured" (a row that is not measured never passes).

Hand estimate (`relosc/hand.py`, docs/hand-analysis.md): 0.0399 mm2 with a 70 % fill
factor, 0.3 % under the limit: the passives (R 6 MOhm of rppd, C1 2.98 pF, C2 2.68 pF with
its trim, C_P and the decoupling cmim) are most of it. The layout issues (13, 18, 19, 20)
measure it from the GDS bounding box.

Status: not built.
