# relosc architecture

A single-opamp relaxation oscillator with constant charge subtraction (the biofuel-cell
analog front-end paper, "From Battery Enabled to Natural Harvesting: Enzymatic BioFuel Cell
Assisted Integrated Analog Front-End in 130nm CMOS for Long-Term Monitoring", section IV.C,
"On-Chip Nanowatt Relaxation Oscillator Using Single-Opamp Constant Charge Subtraction",
after Jeong et al. and Hu et al.), drawn for SG13G2 1.2 V with sg13_lv_nmos/pmos, rppd and
cap_cmim only. Numbers: `relosc/sizing.py` (source of truth), reasoning: the hand analysis
([docs/hand-analysis.md](hand-analysis.md), written by `make hand`).

Provenance of the figures below: sizes, currents, capacitances, gains and times of the
design are `relosc.sizing`'s for `Design()` (`relosc.sizing.derive`, `relosc.sizing.devices`;
`make hand` prints them) or arithmetic on them, shown where it is not obvious. A measured
figure names its run (command and commit) where it is quoted, or says that its run is not
recorded.

## Block diagram

```
 VDD ──┬────────────────────────────────────────────────────────────────────────
       │                              C1 (cmim, 2.98 pF)
       R (rppd 6 MΩ, Iref ≈ 77 nA)     ┌───||───┐
       │                              │        │
       ├──────────── X ───────────────┴─┤-\     │           ┌────────────┐
       │     (virtual ground at VCM)    │  >────┴── OUT ──▶ │ COMP (ramp)│── CMP
       │   S2b(Φ2)          VCM ───────┤+/  two-stage       │ OUT < VTH  │
       │    │                         │ Miller op-amp      └────────────┘
       │   C2 top ── S1(Φ1) ── VSS     │ bias: Φ1 low / Φ2 fast        │
       │   C2 (cmim 2.68 pF at code 7) │                                ▼
       │   C2 bottom ── VSS            │                   ┌────────────────────┐
       │   + TRIM[3:0]: cmim units of  │                   │ PHASE LOGIC        │
       │     1,2,4,8 × 1.6 % of C2;    │                   │ CMP↑ sets Φ2 latch │
       │     bit 1: TG to C2 top,      │                   │ PCMP resets it     │
       │     bit 0: held at VSS (nmos) │                   └──┬──────────┬──────┘
  β-multiplier bias (rppd R_b 1.09 MΩ, I_b = 40 nA, K = 4)      │Φ1/Φ2     │Φ2
       │ mirrors: op-amp Φ1/Φ2, comparators, one-shot          ▼          ▼
       │                                                ┌─────────┐  ┌───────────┐
  one-shot: C_P (1.30 pF) charged by (70−code)·I_b/40,  │ TOGGLE  │  │ AND(Φ2,   │
  PCMP trips at V(R_b) = I_b·R_b                        │ ÷2    qm├─▶│  qm)      │
  → t = 40·R_b·C_P/(70−code) + t_comp ≈ 1 µs            └──┬──────┘  └────┬──────┘
 VCM / VTH divider (5 diodes, 20 nA): VCM = 0.6 VDD, VTH = 0.2 VDD    CLK50 (20 kHz)  PULSE (1 µs, 20 kHz)
 qm: the toggle's master, i.e. CLK50 before this Φ2 toggles it: PULSE comes with CLK50's fall
 GND ──────────────────────────────────────────────────────────────────────────────
```

## Operation

1. **Φ1 (integrate, about 24 µs of each 25 µs core period).** Iref = (VDD − VCM)/R flows
   from VDD through R into X; the op-amp keeps X at VCM and OUT ramps down at
   Iref/C1 ≈ 77 nA/2.98 pF ≈ 26 mV/µs. C2's bottom plate is on VSS; its top plate is
   discharged to VSS (S1). The op-amp runs on its low-power bias: it only has to follow a slow
   ramp and sink Iref, which also presets its operating point for Φ2.
2. **Threshold.** When OUT falls below VTH = 0.2·VDD the ramp comparator (CMP) sets the
   Φ2 latch.
3. **Φ2 (subtract, 1 µs).** C2's top plate joins X (S2, a transmission gate): C2 charges
   to VX = VCM, the charge C2·VCM is pulled out of X through C1 and OUT steps up by
   C2·VCM/C1 = 2.68 pF·0.72 V/2.98 pF ≈ 0.65 V. The op-amp switches to its fast bias (extra
   tail and stage-2 devices switched in) and must settle to ε = 1e-3 within the pulse:
   t_s = (C1‖C2)·ln(1/ε)/gm (the paper's eq. (9), `relosc.analysis.t_settle_s`;
   C1‖C2 is the series combination the output drives through the feedback path).
4. **End of Φ2.** The one-shot comparator (PCMP) sees C_P, charged by I_b since Φ2
   began, cross V(R_b) = I_b·R_b and resets the latch: back to Φ1.

Charge balance per core period: Iref·T = C2·VCM, so f_core = (1 − k_cm)/(k_cm·R·C2)
(k_cm = 0.6), independent of VDD, of VTH and of the comparator and logic delays (a
late edge subtracts the same charge later; the next crossing comes at the
charge-balanced time). The period is set by R and C2 alone; C1 only sets the swing.

## Op-amp and its two bias states

Two-stage Miller op-amp: nmos input pair (CM = VCM = 0.72 V), pmos mirror load,
one pmos common-source second stage (not switched) with an nmos current sink, Miller
cap Cc = 0.4 pF. Each nmos current source is two devices on static gate biases: a Φ1
device (nbias) that is always on and a Φ2 device (nbias2) switched in at its drain.
The Φ2 switches' gate (phi2l) turns on at once and fades out after Φ2 through a weak
pull-down (soft end, less kick on X). Sizes and currents: `relosc/sizing.py`
(`make hand` prints them); every nmos copy is sized with the mirror table, since
an L = 2 µm copy in weak inversion carries up to 1.75x its diode's current at a
high drain voltage (the mirror table from `make mirror`, committed in 931bc50:
`relosc.mirror.ratio("nmos", 2e-6, 10e-9 / 1e-6, 0.9)` = 1.75 at nbias's 10 nA/µm and a
0.9 V drain), and every copy is drawn in fingers of its diode's width (an
sg13_lv_nmos finger of 10 µm carries 1.7x the current per µm of a 4 µm one in weak
inversion: found with the power mismatch of docs/hand-vs-measured.md in 732b773; its run is
not recorded). The PHI2 tail and bandwidth are solved together from the pair's gm/ID
(its width is set by offset), with p2 at 2x the loop bandwidth and the mirror load
at L = 2 µm (at 4 µm its pole sat near the loop bandwidth and the loop rang: 0.88 µs
settling in docs/hand-vs-measured.md, 732b773; its run is not recorded). The planted fault
"Φ2 bias device at a quarter width" is the Φ2 device of the stage-2 sink and tail at 1/4 width.

## Comparators

Ramp comparator: pmos-input preamp (input CM at 0.2·VDD) with an nmos mirror load, an
nmos common-source stage with a pmos current-source load, gain ≈ 30 and a ~50 fF output
node that limits its noise bandwidth, followed by a current-starved inverter and a
normal one: CMP = 1 while OUT < VTH, and CMP rising sets the Φ2 latch. Its delay and
threshold do not enter the period. Pulse comparator: the same preamp, comparing C_P with
V(R_b) ≈ 73 mV (a figure of milestone 1b, 931bc50, whose run is not recorded; pmos inputs
work at that low common mode), biased from its own pmos line
(pbc, a quarter-width diode: the line carries a quarter of one comparator unit's
current) and switched on while PHI1 is low (osr, PHI1 four gates later), so `done` holds
the latch until it has flipped.

## Φ2 pulse width (1 µs, 2 % of the 20 kHz period)

t_pulse = R_b·C_P·40/(70 − code) + t_comp: C_P is charged by (70 − code) pmos units of
I_b/40, mirrored straight from pbias, and compared with I_b·R_b, so the bias current
cancels and the width tracks an RC of the same rppd and cmim as the period. The trim
code that corrects R·C2 also switches the charging units, so
after trim the pulse stays a fixed fraction of the period (2 % at 20 kHz) over
process; it drifts with rppd's +152 ppm/K like the period does.

## Phase gaps

PHI1 and PHI2 never overlap: each starts only after the other and its complement have
switched, through a feedback path that includes a starved inverter into 50 fF (about
20 ns). With a gap of about 1 ns, a transient simulation on the trapezoidal rule took one
step across PHI1 falling and PHI2 rising, and the SR latch and the toggle settled in their
other states (a missed or doubled CLK50 edge; found by the milestone-2 corner runs, recorded
in the README's milestone-2 findings in fb90634; the runs are not recorded); a gap the solver
has to step through keeps the phases apart, and gives margin against skew in silicon. At
looser tolerances (reltol 1e-3) a single step still flips the latch and the toggle's slave
with nothing driving them: ngspice accepts a step by an error tolerance that grows with the
step history. In the circuit the phases stay 20.9 ns apart at the flip-flop and its nodes
move by at most 0.12 V at the phase edges, so it is a solver artefact, not a race silicon
could show (docs/speed.md, section "What was tried": issue 15's tolerance experiments on the
steady deck, committed in 02d58df; the experiments' commands are not recorded). The benches
run at reltol 2e-4, where such a step is rejected, and treat any missed or doubled edge as
an error, never as a figure (`relosc.benches.common.settled_edges`).

## Leakage

At mos_ff and 85 C an off sg13_lv_nmos of L >= 0.5 um leaks about 12 nA per um of width,
one of L = 0.13 um 1.75 nA/um; a pmos of L = 0.3 um 0.5 nA/um against 3.9 nA/um at 0.13 um
(the kit's models at VGS = 0, VDS = 1.2 V, noted in `relosc.sizing` in 4fe51f4; the run is
not recorded).
Logic and switches therefore use narrow minimum-length nmos and 0.3 um pmos, the switch
nmos that leaks from X in PHI1 (a current error on Iref) is 0.5 um wide, and the output
drivers are 1 um / 3 um. The divider (diodes at a fixed VSG, so its current grows 16x from
tt 27 C to ff 85 C) stays at 20 nA: at 8 nA leakage at its taps moved the frequency by +2.2 %
at ss, 0 C (+0.8 % at 20 nA). These three figures come from the milestone-2 corner runs
(README's milestone-2 findings and `relosc.sizing`, 4fe51f4 and fb90634); the runs are not
recorded.

## 50 % clock and 2 % pulse outputs

A toggle flip-flop (transmission-gate master-slave, drawn from transistors, master open
in Φ1 and slave in Φ2, keepers weak, the loop slowed by a weak inverter into 100 fF)
gives CLK50 at f_core/2 = 20 kHz. Its duty is the ratio of two consecutive core periods,
i.e. 50 % independent of the pulse width. PULSE = Φ2 AND qm, where qm, the toggle's
master, holds CLK50's value from before this Φ2 while the slave toggles CLK50: PULSE is
every other Φ2 (1 µs at 20 kHz = 2 %), the one on which CLK50 falls. Both come from the
same Φ2 rising edge, PULSE through a NAND and an inverter, CLK50 through the slave's
gate and three inverters, so **PULSE rises with CLK50's falling edge** and the pulse
opens CLK50's low half: at typical (tt, 27 C, 1.2 V, code 7) PULSE rises 0.6 ns and
CLK50 falls 0.8 ns after Φ2, PULSE 0.24 ns first (the steady bench at typical when the check
was added in 4deaa9b; the run is not recorded). This is a property of the block: the
steady bench checks it (`relosc.benches.steady.pulse_after_clk50_fall_s`, PULSE's rising
edge minus CLK50's nearest falling edge, positive when PULSE is later), and a PULSE
nearer a CLK50 rising edge, more than 0.2 µs from a fall, or a CLK50 fall without its
PULSE, is a failed bench. The figure is the design check `pulse_after_clk50_fall_us`
(−0.2 .. 0.2 µs) of the short benches at typical (`make sim`,
`tests/test_benches.py::test_design_checks`). Both outputs are buffered by inverter
chains sized for 100 fF loads.

## Reference current, VCM and VTH

Iref comes from R itself into the virtual ground: no separate reference amplifier.
VCM = 0.6·VDD and VTH = 0.2·VDD come from a stack of five identical diode-connected
pmos, each in its own n-well with source-tied body (20 nA at 1.2 V, ratio set by
matching, not by absolute values); VCM only drives the op-amp's input gate. VCM's 1 pF of
decoupling is split 0.6 pF to VDD and 0.4 pF to VSS: a capacitive divider of the same
ratio, so VCM follows VDD at power-up and through supply steps at once instead of with the
diodes' RC (tens of us at ss, 0 C, 1.08 V: milestone-2 corner runs, fb90634; the runs are not
recorded).
(Charging C2 between VCM and VDD, the first plan, left C2's top plate floating while
its bottom plate swung; simulation showed the switch junctions forward-biased.)

## 4-bit trim

TRIM[3:0] switches cmim units of 1, 2, 4, 8 × 1.6 % of C2 (at code 7) in parallel
with C2. Every unit's bottom plate is on VSS, like C2's. A unit whose bit is 1 has its
top plate joined to C2's top plate (c2t) by a transmission gate, so it is discharged
with C2 in Φ1 and charged to VCM with it in Φ2; one whose bit is 0 has its top plate
held at VSS by an nmos (gate: the bit's complement) and moves no charge. f ∝ 1/C2(code)
with C2(code) = C2·(1 + 0.016·(code − 7)): the range corrects R·C from −11.4 % to
+12.6 % (`relosc.analysis.trim_range_rc(0.016, 7)`; that is −11.35/4.67 = −2.4σ and
+12.61/4.67 = +2.7σ of the kit's `_stat` spread, with σ(R·C) = `relosc.hand.SIGMA_RC_STAT` =
hypot(3.3 %, 3.3 %) = 4.67 %) with a worst residual of ±0.9 %
(`relosc.analysis.worst_trim_residual_frac(0.016, 7)` = 0.891 %).
The same code switches the one-shot's charging current, not C_P: a bit of 1 turns off
2^i pmos units of I_b/40, so C_P charges with (70 − code) units (see the Φ2 pulse width).

## Start-up

The β-multiplier has a start-up leg (a weak pmos that injects current into the
nmos diode until the loop conducts, then turns off). At power-up C1 is empty so
OUT starts near VCM, above VTH, and the first ramp reaches the threshold within
about 16 µs (the milestone-1a hand figure of db0aece: (VCM − VTH)/slope = (0.6 − 0.3) V /
19 mV/µs with that commit's VCM = VDD/2, VTH = VDD/4 and ramp; not redone since). The latch has no power-on reset: should it come up set (Φ2), PHI1 is
low, so the one-shot runs and ends Φ2 after one pulse width as in every period.
If OUT is ever below VTH at the end of Φ2 the latch fires again, so the loop
cannot stall low.

## Pins

| pin | dir | meaning |
|---|---|---|
| VDD | supply | 1.2 V (1.08..1.32 V) |
| VSS | ground | |
| TRIM[3:0] | in | frequency trim code, 7 = nominal |
| CLK50 | out | 20 kHz, 50 % duty |
| PULSE | out | 1 µs pulse at 20 kHz (2 %), rising with CLK50's falling edge |

There is no enable pin: the block is always on (`relosc.blocks.top.PINS`).
