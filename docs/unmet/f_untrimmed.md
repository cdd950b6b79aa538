# f_untrimmed: 20 kHz ±3 % untrimmed over corners (unmet)

Row `f_untrimmed` of `spec/relosc.toml`. Since issue 12 the specification's limit is −3 .. +3 %
again (the request's figure: 20 kHz ±3 % untrimmed over corners). It asks for
a CLK50 frequency deviation within −3 .. +3 % at the mid trim code (7) over every MOS
(tt/ss/ff/sf/fs) × RES (res_typ/bcs/wcs) × CAP (cap_typ/bcs/wcs) corner × 0 .. 85 °C ×
1.08 .. 1.32 V.

## Best measured figure of the nominal design

`Design()`, mid code 7, untrimmed. The measurements are runs `nominal_trim` (27 °C, 1.2 V)
and `nominal_ext` (T/VDD extremes) on bb07770, described under "How it was measured":

| part | f at code 7 (%) | f (kHz) |
|---|---|---|
| mos_tt/res_typ/cap_typ 27C 1.2V | **+0.425** | 20.0851 |
| mos_ss/res_wcs/cap_wcs 27C 1.2V | −16.951 | 16.6098 |
| mos_ff/res_bcs/cap_bcs 27C 1.2V | +23.833 | 24.7666 |
| mos_ss/res_wcs/cap_wcs 85C 1.08V | **−17.505** | 16.4989 |
| mos_ff/res_bcs/cap_bcs 0C 1.32V | **+24.170** | 24.8339 |

Row figure over these parts: **−17.51 % (mos_ss/res_wcs/cap_wcs 85C 1.08V) .. +24.17 %
(mos_ff/res_bcs/cap_bcs 0C 1.32V)**. The best part is typical at +0.425 %. The three Monte
Carlo parts of the same run are +0.53, +0.69 and +1.07 %.

## (a) Analysis

**Why an R·C oscillator built only from rppd and cap_cmim follows the product of their corners.**
- The charge balance gives Iref·T = C2·VCM, with Iref = (VDD − VCM)/(R + R_ramp). So
  f = (1 − k_cm)/(k_cm·(R + R_ramp)·C2) (`analysis.f_core_ideal_hz`, `analysis.period_s`;
  C2 is sized from it in `sizing.c2_f`).
- Everything else in it is a ratio: k_cm (matched diodes), C1/C2 (absent from f), mirror
  ratios, and R_ramp = Cc/(C1·gm1), which is 3.5 % of R (`relosc.sizing.r_ramp_ohm(Design())`
  / 6 MΩ = 0.0353). A ratio cancels its corner. The
  only absolute time unit in the block is R·C2, an rppd resistance times a cmim
  capacitance.
- Their corners are set by separate, independent kit libraries (cornerRES.lib,
  cornerCAP.lib). rppd sheet is 234/260/286 Ω/sq (−10/+10 %) and cmim ±10 % at bcs/wcs:
  the machine's SG13G2 notes (measured kit figures: rppd sheet 234/260/286 ohm/sq at
  bcs/typ/wcs, cmim ±10 %).
- Stacked, R·C spans 0.9·0.9 = **0.81** to 1.1·1.1 = **1.21** of nominal. So f spans
  1/1.21 − 1 = **−17.36 %** to 1/0.81 − 1 = **+23.46 %** (plain arithmetic, shown here).
- rppd's TC of +152 ppm/K adds `relosc.analysis.drift_frac(0)` = **+0.42 %** at 0 °C and
  `relosc.analysis.drift_frac(85)` = **−0.89 %** at 85 °C.
- Measured (runs `nominal_ext` and `nominal_trim` on bb07770): −17.51 / +24.17 % at the two
  extremes with their temperature and supply, and −16.95 / +23.83 % at 27 °C, 1.2 V.

**What no untrimmed design of these devices can do.**
- The ±3 % window is 6 % of 20 kHz wide. The stacked spread is 23.46 + 17.36 = 40.8 % wide.
- The best an untrimmed design can do is centre its nominal frequency in the spread:
  f = a/(R·C) with a = 2/(1/0.81 + 1/1.21) = 0.9704. That leaves a/0.81 − 1 = +19.8 % and
  a/1.21 − 1 = −19.8 %, **±19.8 %** (plain arithmetic, shown here), 19.8/3 = 6.6 times the
  specification's limit (spec/relosc.toml).
- Only a time reference whose own corner spread is far below ±3 % could meet the row.
  None of the allowed devices has one:
  - rppd ±10 %
  - cmim ±10 %
  - sg13_lv gate oxide ±4 % (`toxo` 1.04/0.96 at mos_ss/mos_ff in the kit's `cornerMOSlv.lib`)
  - the MOS mobility and threshold corners, which also move much more with temperature
- Even with a perfect capacitor, rppd alone gives f 1/1.1 − 1 = −9.1 % / 1/0.9 − 1 = +11.1 %.
  The trim exists for this reason, and `f_trimmed` is the row that holds frequency after it.

## (b) Attempt 1: nominal frequency centred in the passives' spread

**What was tried.** The nominal R·C2 product was raised so that the two stacked extremes
sit symmetric around 20 kHz.

- **`Design(r_ohm=...)` cannot do this.** `sizing.c2_f` derives C2 from `r_ohm` for 20 kHz.
  `(R + R_ramp)·C2` = 16.667 µs for both `r_ohm` = 6.000 MΩ and 6.0 MΩ/0.9704 = 6.183 MΩ
  (`(d.r_ohm + relosc.sizing.r_ramp_ohm(d)) * relosc.sizing.derive(d).c2_f` for
  `Design()` and `Design(r_ohm=6.183e6)`). A different R only trades resistor for capacitor
  area.
- **The product was scaled through C2 instead:** `Design(c2_scale=k)`, a `Design` field at
  bb07770 that has since been removed from the product.
  - It scaled the C2 array, both its main units and its trim units.
  - R, C1, the op-amp, the bias and the one-shot kept their nominal sizes, because
    `sizing.devices` sized those from `c2_scale = 1`.
  - This is the same as R·C2 k times the nominal value. The trim's relative step is
    unchanged.
- **Choice of k** from the nominal design's measured extremes (table above):
  k = (f_max + f_min)/2 / 20 kHz = (24.8339 + 16.4989)/2/20 = **1.0333**. The kit's ±10 %
  alone gives 1/0.9704 = 1.0305 (plain arithmetic). The measured extremes include MOS, temperature,
  supply and the design's own +0.4 % offset.

**Measurements.** Run `att1_untrim` on bb07770, `measure_parts(d, conds, "short", trim=False,
jobs=4)`, untrimmed, mid code 7, beside the nominal design's runs `nominal_trim` (its
mid-code figures) and `nominal_ext` on the same tree (see "How it was measured"):

| part | nominal `Design()` f (%) | attempt 1 `Design(c2_scale=1.0333)` f (%) | attempt 1 f (kHz) |
|---|---|---|---|
| mos_tt/res_typ/cap_typ 27C 1.2V | +0.425 | **−2.760** | 19.4479 |
| mos_ss/res_wcs/cap_wcs 27C 1.2V | −16.951 | −19.581 | 16.0838 |
| mos_ff/res_bcs/cap_bcs 27C 1.2V | +23.833 | +19.907 | 23.9813 |
| mos_ss/res_wcs/cap_wcs 85C 1.08V | −17.505 | **−20.123** | 15.9755 |
| mos_ff/res_bcs/cap_bcs 0C 1.32V | +24.170 | **+20.233** | 24.0466 |

**What it measured.**
- The extremes are now symmetric, **−20.12 % .. +20.23 %**, as predicted: −20.16/+20.17 %
  from the nominal figures divided by 1.0333 ((1 − 0.17505)/1.0333 − 1 and
  (1 + 0.24170)/1.0333 − 1).
- The row's worst |deviation| fell from 24.17 % to 20.23 %. That is still 20.23/3 = 6.7 times
  the specification's ±3 % limit (spec/relosc.toml), so **the row is still unmet**.
- Typical is now −2.76 % untrimmed, inside ±3 % with 0.24 % of margin.
- Duty was 50.00 %, pulse 0.81 .. 1.24 µs and power 0.93 .. 1.64 µW (run `att1_untrim`). At
  the T/VDD extremes the nominal design measured 1.239 / 0.809 µs and 0.97 / 1.66 µW (run
  `nominal_ext`).

Costs, not measured here:
- `docs/corners.md` (nominal design, typical passives, MOS × T × VDD; `make corners`, the
  report committed in 7efa934 and re-run with the same figures on 4deaa9b, committed in
  7248b01) reports −0.40 .. +2.21 % at code 7. Shifted by 1/1.0333 − 1 = −3.2 %, part of that
  population would fall below −3 %. This is hand arithmetic on that report's figures. (The
  report has since been re-measured with settled windows, `make corners` committed in
  02d58df: −0.38 .. +1.43 %; shifted by −3.2 %, its low end also falls below −3 %.)
- Around the new nominal, the 4-bit trim's range becomes R·C −14.2 .. +9.0 %
  (`relosc.analysis.trim_range_rc(0.016, 7)` = 0.8865 .. 1.1261, each divided by 1.0333),
  which is lopsided. Centring the untrimmed frequency trades against `f_trimmed`'s coverage.

The attempt is not kept in `relosc/`.

**Candidate for a later attempt.** It was not built.
- Make C2 a timing element with a smaller corner spread than cmim: an sg13_lv_pmos gate
  capacitor in accumulation, with the n-well as one plate. Its Cox follows `toxo`, ±4 % in
  the kit's `cornerMOSlv.lib`, against ±10 % for cmim.
- Stacked with rppd, R·C would span 0.9/1.04 = 0.865 .. 1.1/0.96 = 1.146, so f would span
  1/1.146 − 1 = −12.7 % .. 1/0.865 − 1 = +15.6 %, about ±14 % centred. This is a hand figure
  from `toxo` alone.
- Unknowns to measure first:
  - its C(V) over the charge C2 moves (0 → VCM: it must stay in accumulation, so the plates'
    switching must change)
  - its flat-band (`vfbo`) corner
  - gate leakage
  - its TC
- It would not reach ±3 % untrimmed. Its use is to shrink what the trim must cover (see the
  `f_trimmed` analysis, [f_trimmed.md](f_trimmed.md), its candidate for a later attempt).
- No element of the allowed devices has a corner spread near ±3 %. Unless later attempts
  find one, this row is expected to stand as out of reach, after three recorded attempts.

## How it was measured

Tree: `main` at bb07770, the parent of 4deaa9b (the commit that added this document); venv
`.venv`, ngspice through spicelib, short form. Concurrent edits in the tree to the benches
added measurements and helpers only (4deaa9b committed them); `git diff` shows no change to
any netlist generator, to `sizing.py` or to the period/duty/pulse/power benches. Each run
took about 1 to 2 min of wall time on 4 processes, 46 .. 74 s per simulation.

The runs were made by the same script as the `f_trimmed` analysis's runs (its section "How it
was measured", [f_trimmed.md](f_trimmed.md#how-it-was-measured)), which is not in the
repository. For each run it built the `Design` named below and called
`relosc.benches.sweep.measure_parts(d, conds, "short", trim=..., jobs=4)` on the run's parts,
all at `code=d.trim_mid`, and printed and saved each part's figures. `att1_untrim` uses
`Design(c2_scale=1.0333)`, a field since removed from the product, so the script no longer
runs as it was; the figures above are those it measured on bb07770.

| run | design | trim | parts (at the design's mid code) |
|---|---|---|---|
| `nominal_trim` | `Design()` | yes | 27 °C, 1.2 V: mos_tt/res_typ/cap_typ; mos_ss/res_wcs/cap_wcs; mos_ff/res_bcs/cap_bcs; typical Monte Carlo seeds 1, 2, 3 |
| `nominal_ext` | `Design()` | no | mos_ss/res_wcs/cap_wcs 85 °C 1.08 V; mos_ff/res_bcs/cap_bcs 0 °C 1.32 V |
| `att1_untrim` | `Design(c2_scale=1.0333)` | no | mos_tt/res_typ/cap_typ, mos_ss/res_wcs/cap_wcs and mos_ff/res_bcs/cap_bcs at 27 °C, 1.2 V; mos_ss/res_wcs/cap_wcs 85 °C 1.08 V; mos_ff/res_bcs/cap_bcs 0 °C 1.32 V |

The nominal design's 27 °C figures come from `nominal_trim`. Its mid-code measurement is
the untrimmed figure; the same run also picks and measures the trimmed code. The hand
figures of this document need no script: each names the `relosc.analysis` or
`relosc.sizing` function that computes it, or shows its arithmetic, where it is quoted.

## Status

unmet; attempts recorded: 1 of the 3 needed before the row may stand as out of reach
