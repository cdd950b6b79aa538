# f_trimmed: 20 kHz ±1 % after the 4-bit trim (unmet)

Row `f_trimmed` of `spec/relosc.toml`. Since issue 12 the specification's limit is −1 .. +1 %
again (the request's figure: 20 kHz ±1 % after a 4-bit trim). It asks for
a CLK50 frequency deviation within −1 .. +1 % at the code a tester picks, for every part:
every MOS × RES × CAP corner at 27 °C and 1.2 V (including the stacked res/cap extremes
mos_ss/res_wcs/cap_wcs and mos_ff/res_bcs/cap_bcs) and the Monte Carlo parts.
The tester measures the part at the mid code, picks the code with
`relosc.benches.run.picked_code` (= `analysis.best_trim_code` of the measured R·C) and
measures again.

## Best measured figure of the nominal design

`Design()` (trim 16 codes of 1.6 % of C2, mid code 7). Measured on bb07770 (run
`nominal_trim`, short form, 27 °C, 1.2 V; the run and its tree are described under "How it
was measured" below):

| part | f at code 7 (%) | picked code | f trimmed (%) |
|---|---|---|---|
| mos_tt/res_typ/cap_typ | +0.425 | 7 | **+0.425** |
| mos_ss/res_wcs/cap_wcs | −16.951 | 0 | **−6.274** |
| mos_ff/res_bcs/cap_bcs | +23.833 | 15 | **+9.775** |
| typical, mc1 | +0.527 | 7 | +0.527 |
| typical, mc2 | +0.686 | 7 | +0.686 |
| typical, mc3 | +1.074 | 8 | −0.205 |

Row figure over these parts: **−6.27 % (mos_ss/res_wcs/cap_wcs 27C 1.2V, code 0) .. +9.78 %
(mos_ff/res_bcs/cap_bcs 27C 1.2V, code 15)**. The best part is mc3 at −0.205 % (code 8). The
four parts near typical pass. The two stacked extremes fail because the trim range ends first.

## (a) Analysis

**Why this design does not meet the row.** The frequency is f = (1 − k_cm)/(k_cm·(R + R_ramp)·C2)
(`analysis.f_core_ideal_hz`; C2 is sized from it in `sizing.c2_f`), so a part's frequency
follows its R·C2. The trim changes C2 linearly: C2(code) = C2·(1 + s·(code − mid))
(`analysis.c2_trimmed_f`). Sources of the numbers:

- Spread to be covered: the machine's SG13G2 notes (measured kit figures: rppd sheet
  234/260/286 ohm/sq at bcs/typ/wcs, cmim ±10 % at bcs/wcs). The two sit in separate,
  independent corner libraries of the kit (cornerRES.lib, cornerCAP.lib), so stacked
  R·C = 0.9·0.9 = **0.81** and 1.1·1.1 = **1.21** of nominal.
- Range of the nominal trim: `relosc.analysis.trim_range_rc(0.016, 7)` = R·C
  1/(1 + 0.016·8) .. 1/(1 − 0.016·7) = **−11.35 % .. +12.61 %**.
- Worst residual inside that range: `relosc.analysis.worst_trim_residual_frac(0.016, 7)` =
  **0.891 %**. Inside its range the trim meets ±1 %. The measured gap part below gives −0.513 %.
- At the stacked extremes: `relosc.analysis.best_trim_code(1.21, 0.016, 7)` = 0 with
  `relosc.analysis.trimmed_error_frac(1.21, 0, 0.016, 7)` = 1/(1.21·(1 − 0.016·7)) − 1 =
  **−6.93 %**; `best_trim_code(0.81, 0.016, 7)` = 15 with
  `trimmed_error_frac(0.81, 15, 0.016, 7)` = 1/(0.81·(1 + 0.016·8)) − 1 = **+9.45 %**.
  Measured: −6.27 % and +9.78 %. The hand figures, redone from the measured mid-code
  frequencies (x = 1/(1 + f_mid/100) = 1/(1 − 0.16951) = 1.2041 and 1/(1 + 0.23833) = 0.8075,
  MOS and the design's own +0.4 % offset included), are −6.48 % and +9.78 %
  (`trimmed_error_frac(x, code, 0.016, 7)` at the picked codes 0 and 15; table "The tester's
  choice redone by hand" below).

**What a 4-bit trim can reach in principle.** With 16 codes there are 15 gaps. A tester who
picks the nearest code leaves at most half a gap. The stacked spread is a ratio of
1.21/0.81 = 1.494. The best any 16 codes can do is 15 equal ratio steps:

- step = ln(1.21/0.81)/15 = 0.4013/15 = **2.676 %**, so the residual is ±half a step:
  exp(0.02676/2) − 1 = **+1.35 %** and 1 − exp(−0.02676/2) = **−1.33 %** (plain arithmetic,
  shown here; this is the ideal geometric trim and no `relosc.analysis` function computes it).
- Conversely, ±1 % at every part needs every gap ≤ 2 %. Sixteen codes then span at most
  1.02^15 = **1.346** in R·C, about −14/+15 %. The stacked res/cap corners span 1.494.

So **no 4-bit trim meets ±1 % for every part over the stacked res/cap corners**, whatever its
step and mid code. This holds before any error of the oscillator itself. The repo's trim is
linear in C2, so its relative step s/(1 + s·(code − mid)) is largest at code 0, and it does
worse than the ideal. Candidates, each row computed by `relosc.analysis.trim_range_rc(s, mid)`
and `relosc.analysis.worst_trim_residual_frac(s, mid)` with the row's step and mid code
("covers" compares the range with 0.81 .. 1.21):

| step s | mid | `trim_range_rc` (R·C) | covers 0.81 .. 1.21 | `worst_trim_residual_frac` |
|---|---|---|---|---|
| 0.016 (nominal) | 7 | −11.35 .. +12.61 % | no | 0.891 % |
| 0.027 | 6 | −19.55 .. +19.33 % | no | 1.582 % |
| 0.027 | 7 | −17.76 .. +23.30 % | no | 1.633 % |
| **0.029** | **6** | **−20.70 .. +21.07 %** | **yes** | **1.719 %** |
| 0.0293 | 7 | −18.99 .. +25.80 % | no (0.8101) | 1.807 % |
| 0.030 | 6 | −21.26 .. +21.95 % | yes | 1.789 % |
| 0.032 | 6 | −22.36 .. +23.76 % | yes | 1.937 % |

With mid 6 the range covers both extremes only when s ≥ max((1 − 1/1.21)/6, (1/0.81 − 1)/9) =
max(0.0289, 0.0261) = 0.0289. The linear trim that covers the extremes therefore leaves up to
±1.72 %, at R·C ≈ 1.19, between codes 0 and 1.

**Conclusion of the analysis.** The row can be met only if the spread the trim must cover is
smaller than 1.346 (with nothing left for other errors), or if the trim has more codes. A 5th
bit (ln(1.494)/31 = 1.29 % step, ±half a step = ±0.65 % residual, plain arithmetic) changes
the request's "4-bit trim" interface, so it lies outside this row.

## (b) Attempt 1: a trim of wider range, `Design(trim_step=0.029, trim_mid=6)`

**What was tried.** The smallest linear step with an integer mid code that covers both
stacked extremes (table above): 16 codes of 2.9 % of C2, mid code 6. The trim bench,
netlist and tester procedure are unchanged. Only the Design fields change, so the sizing
re-derives C2 and the trim units. The values below come from `relosc.sizing.derive(d).c2_f`,
`relosc.sizing.c2_main_f(d)` and `relosc.sizing.c1_f(d)` of `Design()` and of
`Design(trim_step=0.029, trim_mid=6)`, nominal → attempt:

- C2 at the mid code: 2.683 → 2.676 pF
- C2 without trim: 2.383 → 2.210 pF
- trim LSB (C2·s = 2.683 pF·0.016 and 2.676 pF·0.029): 42.9 → 77.6 fF (square cmim of
  sqrt(LSB/1.5 fF/µm²) = 5.35 → 7.19 µm side)
- C1 = 5/4 of C2 without trim: 2.978 → 2.763 pF

Side effects, found by hand and not measured:
- OUT's top of ramp (VTH + VCM·C2(code)/C1, with `relosc.analysis.c2_trimmed_f` for C2(code))
  at the highest code a stacked-fast part needs (code 14) is 0.24 V + 0.72 V·(2.676 pF·(1 +
  0.029·8))/2.763 pF = **1.10 V** at VDD 1.2 V, against 0.24 V + 0.72 V·(2.683 pF·(1 +
  0.016·7))/2.978 pF = 0.96 V for the nominal design at the same code, because C1 shrinks with
  C2's untrimmed part.
- The one-shot still steps by 1/(70 − code), about 1.6 %/code (1/63 = 1.59 % at code 7), so
  the pulse no longer tracks the period exactly over codes. The measured pulse widths stayed
  at 0.91 .. 1.17 µs, see below.

**Measurements.** Runs `nominal_trim` and `att1_trim` on bb07770: `measure_parts(d, conds,
"short", trim=True, jobs=4)` at 27 °C, 1.2 V (see "How it was measured"):

| part | nominal `Design()`: f code 7 (%) | code | **f trimmed (%)** | attempt 1: f code 6 (%) | code | **f trimmed (%)** | attempt 1 pulse (µs) |
|---|---|---|---|---|---|---|---|
| mos_tt/res_typ/cap_typ | +0.425 | 7 | +0.425 | +0.639 | 6 | **+0.639** | 1.018 |
| mos_ss/res_wcs/cap_wcs | −16.951 | 0 | −6.274 | −16.795 | 0 | **+0.715** | 1.167 |
| mos_ff/res_bcs/cap_bcs | +23.833 | 15 | +9.775 | +24.162 | 14 | **+0.902** | 0.913 |
| typical, mc1 | +0.527 | 7 | +0.527 | +0.727 | 6 | **+0.727** | 1.087 |
| typical, mc2 | +0.686 | 7 | +0.686 | +0.925 | 6 | **+0.925** | 0.930 |
| typical, mc3 | +1.074 | 8 | −0.205 | +1.328 | 6 | **+1.328** ✗ | 0.974 |

The table has one more part, a part in the worst gap. It has C2 (main and trim units)
scaled, so that its R·C lands between two codes. At bb07770, `Design(..., c2_scale=k)` at
mos_tt/typ/typ was such a die, with its C2 array k times too large (`c2_scale` is a `Design`
field that has since been removed from the product). The k values were set from the hand
analysis: 1.198 for the attempt (R·C ≈ 1.19, between codes 0 and 1) and 1.121 for the nominal
design (R·C ≈ 1.116, between its codes 0 and 1). Runs `nominal_gap` and `att1_gap` on bb07770:

| gap part | f at mid code (%) | picked code | f trimmed (%) |
|---|---|---|---|
| nominal, `Design(c2_scale=1.121)` | −10.217 | 1 | −0.513 |
| attempt 1, `Design(trim_step=0.029, trim_mid=6, c2_scale=1.198)` | −15.787 | 1 | **−1.544** ✗ |

**What it measured.**
- The stacked extremes are now trimmed to +0.72 % and +0.90 %. Before, they were −6.27 % and
  +9.78 %.
- The half step grew to about 1.45 % (2.9 %/2), so ordinary parts no longer fit:
  - mc3 (+1.33 % at code 6) stays at code 6. Code 7 would give −1.53 %
    (`relosc.analysis.trimmed_error_frac(0.98689, 7, 0.029, 6)`, x = 1/1.01328; table below).
  - The gap part ends at −1.54 %. Code 0 would give +1.95 % by hand
    (`trimmed_error_frac(1.18747, 0, 0.029, 6)`, x = 1/(1 − 0.157872); table below).
- Over the parts measured, the attempt gives **−1.54 .. +1.33 %**. The nominal design gives
  −6.27 .. +9.78 % (−0.51 .. +0.69 % for the five parts inside its range).
- The steps themselves came out as designed. The measured frequency ratios give
  C2(0)/C2(6) = f(6)/f(0) = (1 − 0.16795)/(1 + 0.00715) = 0.8261, C2(14)/C2(6) = 1.2305 and
  C2(1)/C2(6) = 0.8553, against 1 − 0.029·6 = 0.826, 1 + 0.029·8 = 1.232 and 1 − 0.029·5 =
  0.855 by hand. The misses are quantisation, as the analysis predicts, not a faulty trim.
- Duty stayed at 50.00 %. Power at the picked code was 0.99 .. 1.44 µW.
- **The row is still unmet.** The attempt is not kept in `relosc/`.

**Candidate for a later attempt.** It was not built.
- Make the spread the trim must cover smaller than 1.346. C2 as an sg13_lv_pmos gate
  capacitor in accumulation, with the n-well as one plate, would follow the gate oxide.
- In the kit's `cornerMOSlv.lib` `toxo` is 1.04 at mos_ss and 0.96 at mos_ff (±4 %), against
  ±10 % for cmim. R·C would then span 1.1/0.96 = 1.146 down to 0.9/1.04 = 0.865, a ratio of
  1.324 < 1.346. This is a hand figure from `toxo` alone.
- Unknowns to measure first:
  - its voltage dependence (the charge C2 moves from 0 to VCM must stay in accumulation, so
    the switching of C2's plates must change)
  - the flat-band (`vfbo`) corner
  - gate leakage
  - its temperature coefficient
- Even then the residual would be about ±0.94 % (ideal geometric step, ln(1.324)/15 =
  1.87 %, half of it 0.94 %), which leaves almost nothing for other errors.

## How it was measured

Tree: `main` at bb07770, the parent of 4deaa9b (the commit that added this document); venv
`.venv`, ngspice through spicelib, short form. While these runs were going, concurrent edits
in the tree changed `relosc/benches/{common,steady,sweep,run}.py` and `relosc/blocks/bias.py`.
Per `git diff`, they added a pulse-edge bench and helpers and changed a docstring in bias.py;
4deaa9b committed them. No netlist generator, `sizing.py` or period/duty/pulse/power
measurement was touched. Each run took about 2 min of wall time on 4 processes, 46 .. 74 s
per simulation.

The runs were made by a script that is not in the repository. For each run it built the
`Design` named below and called `relosc.benches.sweep.measure_parts(d, conds, "short",
trim=True, jobs=4)` on the run's parts, all at `code=d.trim_mid`: each part is measured at
the mid code, given the tester's code (`relosc.benches.run.picked_code`) and measured again;
the script printed and saved each part's figures. Two of the runs use `Design(c2_scale=...)`,
a field since removed from the product, so the script no longer runs as it was; the figures
above are those it measured on bb07770.

| run | design | parts (27 °C, 1.2 V, at the design's mid code) |
|---|---|---|
| `nominal_trim` | `Design()` | mos_tt/res_typ/cap_typ; mos_ss/res_wcs/cap_wcs; mos_ff/res_bcs/cap_bcs; typical Monte Carlo seeds 1, 2, 3 |
| `att1_trim` | `Design(trim_step=0.029, trim_mid=6)` | the same six parts |
| `att1_gap` | `Design(trim_step=0.029, trim_mid=6, c2_scale=1.198)` | mos_tt/res_typ/cap_typ |
| `nominal_gap` | `Design(c2_scale=1.121)` | mos_tt/res_typ/cap_typ |

The hand figures of this document need no script: each names the `relosc.analysis` or
`relosc.sizing` function and arguments that compute it, or shows its arithmetic, where it is
quoted.

**The tester's choice redone by hand** from each measured mid-code frequency (runs above):
x = R·C relative to nominal = 1/(1 + f_mid/100), the code is
`relosc.analysis.best_trim_code(x, s, mid)`, and the error at a code is
`relosc.analysis.trimmed_error_frac(x, code, s, mid)`:

| part | f at mid code, measured (%) | s, mid | x | hand code | hand error at codes around it (%) |
|---|---|---|---|---|---|
| nominal `Design()`, mos_ss/res_wcs/cap_wcs | −16.9510 | 0.016, 7 | 1.20411 | 0 | 0: −6.476, 1: −8.132 |
| nominal `Design()`, mos_ff/res_bcs/cap_bcs | +23.8330 | 0.016, 7 | 0.80754 | 15 | 14: +11.361, 15: +9.781 |
| nominal `Design()`, typical mc3 | +1.0741 | 0.016, 7 | 0.98937 | 8 | 7: +1.074, 8: −0.518, 9: −2.060 |
| nominal gap part | −10.2169 | 0.016, 7 | 1.11380 | 1 | 0: +1.107, 1: −0.682, 2: −2.410 |
| attempt 1, typical | +0.6393 | 0.029, 6 | 0.99365 | 6 | 5: +3.645, 6: +0.639, 7: −2.197 |
| attempt 1, typical mc3 | +1.3280 | 0.029, 6 | 0.98689 | 6 | 5: +4.354, 6: +1.328, 7: −1.528 |
| attempt 1, mos_ss/res_wcs/cap_wcs | −16.7947 | 0.029, 6 | 1.20185 | 0 | 0: +0.733, 1: −2.684 |
| attempt 1, mos_ff/res_bcs/cap_bcs | +24.1624 | 0.029, 6 | 0.80540 | 14 | 13: +3.211, 14: +0.781, 15: −1.537 |
| attempt 1 gap part | −15.7872 | 0.029, 6 | 1.18747 | 1 | 0: +1.953, 1: −1.505, 2: −4.737 |

## Status

unmet; attempts recorded: 1 of the 3 needed before the row may stand as out of reach
