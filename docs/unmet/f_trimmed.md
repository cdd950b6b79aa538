# f_trimmed: 20 kHz ±1 % after the 4-bit trim (unmet)

Row `f_trimmed` of `spec/relosc.toml`, with the brief's limit restored (issue 12). It asks for
a CLK50 frequency deviation within −1 .. +1 % at the code a tester picks, for every part:
every MOS × RES × CAP corner at 27 °C and 1.2 V (including the stacked res/cap extremes
mos_ss/res_wcs/cap_wcs and mos_ff/res_bcs/cap_bcs) and the Monte Carlo parts.
The tester measures the part at the mid code, picks the code with
`relosc.benches.run.picked_code` (= `analysis.best_trim_code` of the measured R·C) and
measures again.

## Best measured figure of the nominal design

`Design()` (trim 16 codes of 1.6 % of C2, mid code 7). Measured with the command under
"How it was measured" below (run `nominal_trim`, short form, 27 °C, 1.2 V):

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

- Spread to be covered: rppd sheet 234/260/286 Ω/sq at bcs/typ/wcs and cmim ±10 % at
  bcs/wcs (`/work/shared/SG13G2-NOTES.md`, measured). The two sit in separate, independent
  corner libraries, so stacked R·C = 0.9·0.9 = **0.81** and 1.1·1.1 = **1.21** of nominal.
- Range of the nominal trim: `trim_range_rc(0.016, 7)` = R·C **−11.35 % .. +12.61 %**.
- Worst residual inside that range: `worst_trim_residual_frac(0.016, 7)` = **0.891 %**. Inside
  its range the trim meets ±1 %. The measured gap part below gives −0.513 %.
- At the stacked extremes: `best_trim_code(1.21, 0.016, 7)` = 0 with
  `trimmed_error_frac(1.21, 0, 0.016, 7)` = **−6.93 %**; `best_trim_code(0.81, 0.016, 7)` = 15
  with `trimmed_error_frac(0.81, 15, 0.016, 7)` = **+9.45 %**. Measured: −6.27 % and +9.78 %. The
  hand figures, redone from the measured mid-code frequencies (x = 1.2041 and 0.8075, MOS
  and the design's own +0.4 % offset included), are −6.48 % and +9.78 % (`/tmp/unmet/hand2.py`
  below).

**What a 4-bit trim can reach in principle.** With 16 codes there are 15 gaps. A tester who
picks the nearest code leaves at most half a gap. The stacked spread is a ratio of
1.21/0.81 = 1.494. The best any 16 codes can do is 15 equal ratio steps:

- step = ln(1.21/0.81)/15 = **2.676 %**, so the residual is ±half a step = **+1.35 / −1.33 %**
  (plain arithmetic, `/tmp/unmet/hand.py`; this is the ideal geometric trim and no
  `analysis.py` function computes it).
- Conversely, ±1 % at every part needs every gap ≤ 2 %. Sixteen codes then span at most
  1.02^15 = **1.348** in R·C, about −14/+15 %. The stacked res/cap corners span 1.494.

So **no 4-bit trim meets ±1 % for every part over the stacked res/cap corners**, whatever its
step and mid code. This holds before any error of the oscillator itself. The repo's trim is
linear in C2, so its relative step s/(1 + s·(code − mid)) is largest at code 0, and it does
worse than the ideal. Candidates from `trim_range_rc` and `worst_trim_residual_frac`
(`/tmp/unmet/hand.py`):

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
0.0289. The linear trim that covers the extremes therefore leaves up to ±1.72 %, at R·C
≈ 1.19, between codes 0 and 1.

**Conclusion of the analysis.** The row can be met only if the spread the trim must cover is
smaller than 1.348 (with nothing left for other errors), or if the trim has more codes. A 5th
bit (ln(1.494)/31 = 1.29 % step, ±0.65 % residual, hand) changes the brief's "4-bit trim"
interface, so it lies outside this row.

## (b) Attempt 1: a trim of wider range, `Design(trim_step=0.029, trim_mid=6)`

**What was tried.** The smallest linear step with an integer mid code that covers both
stacked extremes (table above): 16 codes of 2.9 % of C2, mid code 6. The trim bench,
netlist and tester procedure are unchanged. Only the Design fields change, so the sizing
re-derives C2 and the trim units. The values below come from `sizing.derive` /
`sizing.devices`, nominal → attempt:

- C2 at the mid code: 2.683 → 2.676 pF
- C2 without trim: 2.383 → 2.210 pF
- trim LSB: 42.9 → 77.6 fF (square cmim of 5.35 → 7.19 µm side)
- C1 = 5/4 of C2 without trim: 2.978 → 2.763 pF

Side effects, found by hand and not measured:
- OUT's top of ramp (VTH + VCM·C2(code)/C1) at the highest code a stacked-fast part needs
  (code 14) is **1.10 V** at VDD 1.2 V, against 0.96 V for the nominal design at the same code,
  because C1 shrinks with C2's untrimmed part.
- The one-shot still steps by 1/(70 − code), about 1.6 %/code, so the pulse no longer tracks
  the period exactly over codes. The measured pulse widths stayed at 0.91 .. 1.17 µs, see
  below.

**Measurements.** `measure_parts(d, conds, "short", trim=True, jobs=4)` at 27 °C, 1.2 V:

| part | nominal `Design()`: f code 7 (%) | code | **f trimmed (%)** | attempt 1: f code 6 (%) | code | **f trimmed (%)** | attempt 1 pulse (µs) |
|---|---|---|---|---|---|---|---|
| mos_tt/res_typ/cap_typ | +0.425 | 7 | +0.425 | +0.639 | 6 | **+0.639** | 1.018 |
| mos_ss/res_wcs/cap_wcs | −16.951 | 0 | −6.274 | −16.795 | 0 | **+0.715** | 1.167 |
| mos_ff/res_bcs/cap_bcs | +23.833 | 15 | +9.775 | +24.162 | 14 | **+0.902** | 0.913 |
| typical, mc1 | +0.527 | 7 | +0.527 | +0.727 | 6 | **+0.727** | 1.087 |
| typical, mc2 | +0.686 | 7 | +0.686 | +0.925 | 6 | **+0.925** | 0.930 |
| typical, mc3 | +1.074 | 8 | −0.205 | +1.328 | 6 | **+1.328** ✗ | 0.974 |

The table has one more part, a part in the worst gap. It has C2 (main and trim units)
scaled, so that its R·C lands between two codes. `Design(..., c2_scale=k)` at mos_tt/typ/typ
is such a die, with its C2 array k times too large. The k values were chosen by hand:
1.198 for the attempt (R·C ≈ 1.19, between codes 0 and 1) and 1.121 for the nominal
design (R·C ≈ 1.116, between its codes 0 and 1):

| gap part | f at mid code (%) | picked code | f trimmed (%) |
|---|---|---|---|
| nominal, `Design(c2_scale=1.121)` | −10.217 | 1 | −0.513 |
| attempt 1, `Design(trim_step=0.029, trim_mid=6, c2_scale=1.198)` | −15.787 | 1 | **−1.544** ✗ |

**What it measured.**
- The stacked extremes are now trimmed to +0.72 % and +0.90 %. Before, they were −6.27 % and
  +9.78 %.
- The half step grew to about 1.45 % (2.9 %/2), so ordinary parts no longer fit:
  - mc3 (+1.33 % at code 6) stays at code 6. Code 7 would give −1.53 % (`trimmed_error_frac`,
    `/tmp/unmet/hand2.py`).
  - The gap part ends at −1.54 %. Code 0 would give +1.95 % by hand.
- Over the parts measured, the attempt gives **−1.54 .. +1.33 %**. The nominal design gives
  −6.27 .. +9.78 % (−0.51 .. +0.69 % for the five parts inside its range).
- The steps themselves came out as designed. The measured frequency ratios give
  C2(0)/C2(6) = 0.8261, C2(14)/C2(6) = 1.2305 and C2(1)/C2(6) = 0.8553, against 0.826, 1.232
  and 0.855 by hand. The misses are quantisation, as the analysis predicts, not a faulty trim.
- Duty stayed at 50.00 %. Power at the picked code was 0.99 .. 1.44 µW.
- **The row is still unmet.** The attempt is not kept in `relosc/`.

**Candidate for a later attempt.** It was not built.
- Make the spread the trim must cover smaller than 1.348. C2 as an sg13_lv_pmos gate
  capacitor in accumulation, with the n-well as one plate, would follow the gate oxide.
- In `cornerMOSlv.lib` `toxo` is 1.04 at mos_ss and 0.96 at mos_ff (±4 %), against ±10 % for
  cmim. R·C would then span 1.1/0.96 = 1.146 down to 0.9/1.04 = 0.865, a ratio of 1.324 < 1.348.
  This is a hand figure from `toxo` alone.
- Unknowns to measure first:
  - its voltage dependence (the charge C2 moves from 0 to VCM must stay in accumulation, so
    the switching of C2's plates must change)
  - the flat-band (`vfbo`) corner
  - gate leakage
  - its temperature coefficient
- Even then the residual would be about ±0.94 % (ideal geometric step, ln(1.324)/15 =
  1.87 %), which leaves almost nothing for other errors.

## How it was measured

Tree: `main` at bb07770, venv `.venv`, ngspice through spicelib, short form. While these runs
were going, other designers edited `relosc/benches/{common,steady,sweep,run}.py` and
`relosc/blocks/bias.py`. Per `git diff`, they added a pulse-edge bench and helpers and
changed a docstring in bias.py. No netlist generator, `sizing.py` or period/duty/pulse/power
measurement was touched. Each call took about 2 min of wall time on 4 processes, 46 .. 74 s
per simulation.

```
cd /work/main
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 PYTHONPATH=. .venv/bin/python /tmp/unmet/run_parts.py nominal_trim 'Design()' trim trimset
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 PYTHONPATH=. .venv/bin/python /tmp/unmet/run_parts.py att1_trim 'Design(trim_step=0.029, trim_mid=6)' trim trimset
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 PYTHONPATH=. .venv/bin/python /tmp/unmet/run_parts.py att1_gap 'Design(trim_step=0.029, trim_mid=6, c2_scale=1.198)' trim typ
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 PYTHONPATH=. .venv/bin/python /tmp/unmet/run_parts.py nominal_gap 'Design(c2_scale=1.121)' trim typ
```

`/tmp/unmet/run_parts.py` (exactly as run):

```python
"""Measure parts of one Design with the repo's bench (relosc.benches.sweep.measure_parts).
usage: run_parts.py NAME 'Design(...)' trim|untrim COND_SET
COND_SET: trimset (typ, ss/wcs/wcs, ff/bcs/bcs at 27 C 1.2 V, mc 1..3)
          untrimset (typ, the two stacked extremes at 27 C 1.2 V and at their T/VDD extremes)
          extremes (the two stacked extremes at their T/VDD extremes only)"""
import json, sys, time
from relosc.benches import common as cm
from relosc.benches.sweep import measure_parts
from relosc.sizing import Design

name, dtext, mode, cset = sys.argv[1:5]
d = eval(dtext)
m = d.trim_mid
SS = dict(mos="mos_ss", res="res_wcs", cap="cap_wcs")
FF = dict(mos="mos_ff", res="res_bcs", cap="cap_bcs")
sets = {
    "trimset": [cm.Cond(code=m), cm.Cond(**SS, code=m), cm.Cond(**FF, code=m)]
               + [cm.Cond(mc_seed=s, code=m) for s in (1, 2, 3)],
    "untrimset": [cm.Cond(code=m), cm.Cond(**SS, code=m), cm.Cond(**FF, code=m),
                  cm.Cond(**SS, temp_c=85, vdd_v=1.08, code=m), cm.Cond(**FF, temp_c=0, vdd_v=1.32, code=m)],
    "typ": [cm.Cond(code=m)],
    "extremes": [cm.Cond(**SS, temp_c=85, vdd_v=1.08, code=m), cm.Cond(**FF, temp_c=0, vdd_v=1.32, code=m)],
}
conds = sets[cset]
t0 = time.time()
figs = measure_parts(d, conds, "short", trim=(mode == "trim"), jobs=4)
print(f"# {name}: {dtext}, {time.time() - t0:.0f} s")
for c, g in figs.items():
    print(f"{str(c):45s} " + " ".join(f"{k}={v:.4f}" if isinstance(v, float) else f"{k}={v}" for k, v in g.items()))
out = {"name": name, "design": dtext, "mode": mode, "set": cset, "wall_s": time.time() - t0,
       "parts": {str(c): g for c, g in figs.items()}}
open(f"/tmp/unmet/{name}.json", "w").write(json.dumps(out, indent=1))
```

The hand numbers (`/tmp/unmet/hand.py`, then `/tmp/unmet/hand2.py`, run the same way):

```python
import math
from relosc import analysis as an
from relosc import sizing
from relosc.sizing import Design
lo, hi = 0.9 * 0.9, 1.1 * 1.1      # stacked R*C extremes: rppd and cmim each +-10 % (SG13G2-NOTES)
print("stacked R*C", lo, hi, "f", 1 / lo - 1, 1 / hi - 1)
g = math.log(hi / lo) / 15
print("geometric step ln(hi/lo)/15 =", g, " half-step residual ~", (math.exp(g / 2) - 1), 1 - math.exp(-g / 2))
for s, m in [(0.016, 7), (0.027, 6), (0.027, 7), (0.029, 6), (0.0293, 7), (0.030, 6), (0.032, 6)]:
    r = an.trim_range_rc(s, m)
    w = an.worst_trim_residual_frac(s, m)
    cov = r[0] <= lo and r[1] >= hi
    c_lo, c_hi = an.best_trim_code(hi, s, m), an.best_trim_code(lo, s, m)
    print(f"step {s} mid {m}: range {100*(r[0]-1):+.2f} .. {100*(r[1]-1):+.2f} %  worst residual {100*w:.3f} %  "
          f"covers stacked: {cov}; code@1.21 {c_lo} err {100*an.trimmed_error_frac(hi, c_lo, s, m):+.3f} %, "
          f"code@0.81 {c_hi} err {100*an.trimmed_error_frac(lo, c_hi, s, m):+.3f} %")
# untrimmed: centre f = a/(R C) arithmetically between the stacked extremes
a = 2 / (1 / lo + 1 / hi)
print("centring factor a =", a, " extremes", a / lo - 1, a / hi - 1, " geometric centre", math.sqrt(lo * hi))
# R sizing: does Design(r_ohm=...) move f? compare R*C2 at mid code
for d in (Design(), Design(r_ohm=6.0e6 / a), Design(c2_scale=a)):
    x = sizing.derive(d)
    rr = sizing.r_ramp_ohm(d)
    print(d.r_ohm, d.c2_scale, "C2 =", x.c2_f, " (R+Rramp)*C2 =", (d.r_ohm + rr) * x.c2_f,
          " hand f =", an.f_out_hz(1 / an.f_core_ideal_hz(d.r_ohm + rr, x.c2_f, d.k_cm)))
```

```python
# tester's choice re-done by hand from each measured mid-code frequency (x = R*C relative = 20 kHz / f_mid)
from relosc import analysis as an
parts = {  # name: (f_mid deviation % measured, step, mid)
    "nominal mc3": (1.0741, 0.016, 7), "att1 typical": (0.6393, 0.029, 6), "att1 mc3": (1.3280, 0.029, 6),
    "att1 ss/wcs/wcs": (-16.7947, 0.029, 6), "att1 ff/bcs/bcs": (24.1624, 0.029, 6),
    "att1 gap part": (-15.7872, 0.029, 6), "nominal gap part": (-10.2169, 0.016, 7),
    "nominal ss/wcs/wcs": (-16.9510, 0.016, 7), "nominal ff/bcs/bcs": (23.8330, 0.016, 7)}
for n, (dev, s, m) in parts.items():
    x = 1 / (1 + dev / 100)
    c = an.best_trim_code(x, s, m)
    alt = [(k, round(100 * an.trimmed_error_frac(x, k, s, m), 3)) for k in (c - 1, c, c + 1) if 0 <= k <= 15]
    print(f"{n:20s} x={x:.5f} picked {c}: hand error at codes {alt}")
print("trim range of the nominal trim around a C2 scaled 1.0333:",
      [100 * (r / 1.0333 - 1) for r in an.trim_range_rc(0.016, 7)])
```

## Status

unmet; attempts recorded: 1 of the 3 needed before the row may stand as out of reach
