# kc_bandgap: the schematic

kc_bandgap is the current-mode sub-1 V bandgap reference of the thesis on
sizing this circuit with a geometric program, drawn in SKY130 from the
five devices nfet_01v8, pfet_01v8, pnp_05v5_W3p40L3p40, res_xhigh_po and
cap_mim_m3_1. It gives VREF = 600 mV from a 1.8 V supply. The schematic
exists; the layout does not yet.

## 1. Ports

The two cells and their ports are listed below.

| cell | ports | what |
|---|---|---|
| kc_bandgap | VDD VSS VREF | the reference |
| kc_bandgap_open | VDD VSS VREF OTA_OUT GATE_BUS | the same circuit with the OTA's output apart from the mirror gate bus, for the loop bench |

VREF is the tap of the output divider R3a + R3b fed by M3, a current
source, so its output resistance is close to that of R3b alone (19 units)
and it needs a buffer to drive a load. No bench of the project measures
it yet.

## 2. Circuit

The core is the one of the thesis. M1 and M2 feed Q1 (one PNP unit, node
N3) and R1 in series with Q2 (eight units, node N4); the dividers Ra + Rb
across Q1 and Rc + Rd across R1 and Q2 add a CTAT current and put the OTA's
inputs at the taps TAP3 and TAP4. M3 copies the sum into R3a + R3b, and
VREF is the tap. The PNPs form the 3 x 3 common-centroid array, every base
and collector at VSS.

The OTA has an NMOS input pair (A1 on TAP3, A2 on TAP4) with a PMOS mirror
load (A3, A4), a tail A5, and a PMOS second stage A6 with its current sink
A7. Cc, a MiM capacitor in series with the nulling resistor Rz, compensates
it. The OTA's bias is a copy of the core's leg current: MB, on the gate bus,
feeds the diode A8, which A5 and A7 mirror. Such a bias closes a second,
positive loop (gate bus, MB, A8, A7, OTA output) whose gain is near one
above the main loop's dominant pole, so A7's gate is fed through a low-pass
filter: four long NMOS devices on at VDD (MF) and an NMOS capacitor to VSS
(CF; sections 14 and 15 say why not a PMOS one to VDD).

The start-up stage is self-biased and releases on the PNP branch's
conduction, not on a leg current. MS1, a weak always-on pull-up, holds the
node SU high; MS2, gated by N3, pulls SU low once Q1 conducts. While SU is
high, MS3 pulls the gate bus down with a current limited to 1.6 to 3 uA,
and MS4 pulls the load mirror's gate down so that A4 holds A6's gate at
VDD. Without MS4 the circuit had a second DC solution with no current: the
unbiased first stage left A6's gate where leakage put it, and A6 (then
2.6 mm wide) held the gate bus high against MS3 (seen in the upward VDD sweep at
1.27 to 1.66 V, and as a dead state after a 10 us ramp at ss, 0 C).

MS5, a PMOS sliver beside M1 (1 % of its width, gate on the gate bus,
drain at N3), makes M1's side carry 1 % more of the leg current. Without it
two of 30 mismatch samples at tt held VREF near 0.26 V: at N3 near 0.52 V
the PNPs all but stop, the dividers set N3 and N4 alike, and mismatch chose
that state. The extra current raises TAP3 over TAP4 there, which drives
the gate bus down. A fixed current of some 60 nA from a long device did the
same but followed VDD and moved VREF 4.4 mV from 1.3 to 1.8 V; a copy of
the leg current follows VDD as M1 does. It raises VREF by some 9 mV.

Every matched unit is its own instance in the schematic (no m, mult or nf);
the netlists are written by cells/kc_bandgap_spice.tcl from the sizes file.

## 3. Sizes

sizing/quantise.tcl writes cells/kc_bandgap.sizes.tcl from the continuous
solution of the sizing (docs/sizing.md), and docs/quantise.md is its
report. Every resistor is a count of one res_xhigh_po unit (2.85 um wide);
M1, M2 and M3 are counts of one PMOS unit; OTA devices are fingers of at
most 100 um. The counts and their continuous values are given below.

| quantity | continuous | quantised |
|---|---|---|
| res_xhigh_po width | 1.949 um | 2.85 um |
| R1 : R_ab : R3 (units) | 1 : 9.632 : 10.36 | 3 : 29 : 22 |
| Ra, Rb (units) | alpha = Ra/R_ab = 0.0062 | 1, 28 |
| R3a, R3b (units) | | 3, 19 |
| M1 : M3 (W ratio) | 1 : 0.533 | 4 : 3 units |
| Rz (units) | 29.2 kOhm | 4 |
| Cc | 30.1 pF | 18 MiM units of 29.86 um a side |

The continuous values are those of sizing run "size 2026-12-26 05:15 UTC"
and the quantised ones of quantise run "quantise 2026-12-26 05:29 UTC",
made after the phase-margin budget was mended (section 11). With the
counts fixed, the re-solve moves I_Q, I_L and the mirror ratio together,
so R3 and M3's ratio differ from their continuous values while their
product, which sets VREF, stays within 1 %.

Devices that the program does not size are hand choices of the sizes
file's generator, each with its reason there (MB's width scale, MF, CF,
MS1 to MS5). The re-solve holds the supply at ff, low R, 100 C to 18.6 uA,
since the schematic drew some 6 % more than the program there.

MS1 is drawn 18 um long (four units of W 0.42 um in series). At 20 um its
units fell in a pfet_01v8 bin whose ss card has Pclm = -0.00102, which
BSIM4's parameter check calls fatal, so every .op at ss ran only because
the check was off. The change raised MS1's standing current from 0.135
to 0.150 uA at 1.8 V and moved VREF at tt, 27 C by 4.4 uV.
checks/modelcheck.tcl runs one .op of a cell with the check on and fails
on any fatal parameter message, NaN or missing result. Its tests
(tests/tcl/modelcheck.test) hold both bandgap schematics at the five
corners, and known cases of pfet_01v8 and nfet_01v8 at W 0.42 um, L 20 um
at ss must fail. At ss the nfet's bin fails the check (Pclm = -0.00432)
before its NaN shows.

## 4. DC benches

benches/bandgap.tcl holds the DC benches, run by signoff as command benches
(signoff/bandgap.toml). vref and idd take one .op. tc takes one .dc sweep
of temperature, 0 to 100 C in 5 C steps, for the box method. vdd takes an
.op at 1.8 V and a .dc sweep of VDD upward from 0 V in 10 mV steps. Each
deck includes the corrected res_xhigh_po body (section 5) ahead of the
kit's models. Every figure rests on two guards: VREF inside 0.4 to 0.8 V
and the PTAT voltage across R1 at or above 20 mV. A run whose guard fails
prints no figure and fails.

The sweeps start each point from the one before. The kit's own ngspice
initialisation sets ngbehavior=hsa, and under it ngspice 45 solves every
point of a .dc sweep as a fresh operating point. That was the cause of
the gmin stepping at most points: a fresh operating point of kc_bandgap
from an all-zero start needs gmin stepping (its start-up stage closes a
second loop through the gate bus), while the point before is a good start.
The project's .spiceinit (kit::spiceinit) now sets wnflag=1, the one
thing hsa was set for (BSIM4's binning on W per finger), and leaves hsa
out. The study runs of 2026-12-26 (one thread, tt, 27 C, whole resistor
expression) took 182 s for the upward sweep with hsa and 3.3 s without
it, with the same minimum VDD and VREF at 1.8 V within 1 uV. With hsa
the sweep also held one point at ss, 0 C, 1.30 V some 0.18 mV off its
neighbours.

The solver's tolerance is set per analysis in the control script. An
.op and the temperature sweep use reltol = 1e-5: at the default of 1e-3 a
fresh .op sat up to 0.29 mV from its value at 1e-5 (ss, 100 C), and the
temperature sweep up to 57 uV from separate operating points, some
0.5 ppm/C of box TC. At 1e-5 the temperature sweep gave the VREF of
separate operating points within 8 uV at the five corners. The VDD sweep
keeps the default reltol. At 1e-5 and 1e-4 its points near the headroom
limit at 0 C could not meet the tolerance, and ngspice's fallbacks (gmin
stepping, source stepping, the transient operating point) left them
zigzagging from point to point by up to 0.7 mV, and under the whole
resistor expression by hundreds of mV. At the default, in the fifteen
sweeps of sign-off run "signoff bandgap 2026-12-26 01:57 UTC" (five
corners, 0, 27 and 100 C), gmin stepping began at most twice a run, the
fresh .op at 1.8 V among them, and never failed. Every point lay on a
smooth curve (no second difference above 3.9 uV more than 0.1 V above
the minimum VDD), and the point at 1.8 V met the separate .op within
0.1 uV.

## 5. Resistor body

The benches load a linear corrected body: the kit's res_xhigh_po with
its body mismatch, heads, parasitic capacitance, the card's tc1 and tc2
and thermal noise, but without the expression's voltage and substrate
terms (`kit::xhigh_po -voltage 0` in benches/kit.tcl). The sizing's fits
keep the whole expression (`make models`). The choice rests on the
measurements below, all one thread.

| measure | whole expression | linear body |
|---|---|---|
| VDD sweep, tt, 27 C, each point fresh (hsa) | 182 s | 13 s |
| VDD sweep, tt, 27 C, from the point before | 3.3 s | 0.66 s |
| temperature sweep, tt | 3.6 s | 0.8 s |
| transient, 1 ms VDD ramp, tt, 27 C | 7.5 s | 1.0 s |
| fresh .op at 21 temperatures, reltol 1e-5, five corners | 2 false operating points in 105 (ss, 70 C: VREF 494 mV; ff, 10 C: 569 mV) | none |
| tc at sf from the bench's first .op | the .op failed with the defaults, ran with itl1 = 1000 | ran |

The whole expression is a resistor whose value depends on node voltages,
which ngspice solves as a behavioural source. It costs five to ten times
as much, and at tight tolerances it landed on false solutions inside the
guards' window, which the guards cannot catch.

The comparison `make body-compare` (benches/bodies.tcl) runs the tc and
vdd benches with each body at the five corners. Its run of 2026-12-26
05:34 UTC on the sizes of section 3 (2 min 50 s on two cores) read the box
TC of the linear body 0.448 to 0.458 ppm/C below the whole expression's at
every corner (limit 0.5 ppm/C) and the same minimum VDD at every corner
and at 0, 27 and 100 C (limit 1 mV). The whole expression's tc at ff and
its vdd sweep at ff, 0 C needed gmin = 1e-13. The linear body reads TC
systematically low by that much, and the difference sits within 0.05 ppm/C
of its limit. The worst corner (fs) reads 26.14 ppm/C linear and
26.58 ppm/C whole, against 40. The run of 2026-12-26 01:58 UTC on the
earlier sizes read 0.449 to 0.451 ppm/C. In CI, tests/tcl/bodies.test
holds the two bodies to each other by .op at tt at 0, 27 and 100 C: VREF
within 0.2 mV.

## 6. Figures of the schematic

Sign-off run "signoff bandgap 2026-12-26 07:08 UTC" (signoff 1.6c,
`signoff run signoff/bandgap.toml`, schematic items, linear body, the
sizes of section 3 with CF to VSS) read the figures below; the limits are
the specification's. Its DC figures equal those of run "signoff bandgap
2026-12-26 05:33 UTC", made before CF moved (section 14).

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| vref (mV, 27 C) | 575 to 625 | 608.89 | 609.20 | 608.53 | 606.99 | 610.11 |
| tc (ppm/C) | 40 | 20.15 | 19.68 | 20.00 | 13.03 | 26.14 |
| idd (uA, 0 / 27 / 100 C) | 20 | 13.41 / 14.29 / 17.01 | 11.62 / 12.42 / 14.98 | 15.83 / 16.80 / 19.75 | 13.30 / 14.17 / 16.90 | 13.52 / 14.39 / 17.11 |
| vdd_min (V, 0 / 27 / 100 C) | 1.3 | 1.12 / 1.08 / 1.01 | 1.12 / 1.08 / 1.01 | 1.12 / 1.08 / 1.01 | 1.17 / 1.12 / 1.03 | 1.08 / 1.04 / 1.00 |
| pm (deg, 0 / 27 / 100 C) | 55 | 93.46 / 92.32 / 87.70 | 96.70 / 94.52 / 88.49 | 89.04 / 89.14 / 86.22 | 92.29 / 91.25 / 86.87 | 94.45 / 93.29 / 88.46 |

The 30 mismatch samples at tt read a mean VREF of 607.67 mV and a sigma of
7.14 mV (limit 8 mV; the sizing allotted 6.5 mV), from 592.69 to
622.54 mV. The design before the phase-margin repair (section 11) read
6.80 mV in run "signoff bandgap 2026-12-26 01:57 UTC". The same 30 seeds
draw a different realisation under each body, each ngspice behaviour and
each netlist, since the kit's mismatch is drawn instance by instance in
the order ngspice evaluates it: the whole expression read 5.76 mV with hsa
and 7.24 mV without, and the linear body 6.80 mV under both (runs of
2026-12-26, the earlier sizes). A unit's own mismatch is the same under
both bodies (0.72 % and 0.77 % sigma over 30 seeds, 0.71 % by the kit's
coefficient). A 30-sample sigma is uncertain by some 13 %, so these
figures do not differ beyond their sampling; the 300-sample run
(`todo:runs:mc300`) is not made. The supply current at ff, 100 C is
19.75 uA, 1.2 % under its limit: the row with the least margin.

## 7. Fault mis_sized_mirror

The fault draws one of M1's four units twice as wide, through an
adjustment in the sizes file, and its build rewrites the netlists. M1 then
carries 1 + delta = 1.25 times M2's current. With the taps held equal, N3
and N4 sit at one voltage, and the PTAT voltage across R1 gains
Vt ln(1 + delta I_L / I_Q). At tt, I_L / I_Q is 2.54 at 0 C and 1.86 at
100 C (.op of the schematic before the last re-solve), which gives
11.57 mV at 0 C and 12.28 mV at 100 C: a slope of 7.1 uV/K across R1,
some 34 uV/K at VREF through m3 R3b / R1 = 4.75, so about 56 ppm/C by the
box method at first order, against the row's 40 ppm/C. The counts that
set those ratios are unchanged by the last re-solve. The fault copy of
sign-off run "signoff bandgap 2026-12-26 05:33 UTC" read 88.8 to
95.3 ppm/C at the five corners (91.6 at tt), so spec:tc fails as it
must; the first-order figure leaves out the change of I_L / I_Q that the
fault itself makes. A 25 % wider unit (delta = 0.0625) read only
28.5 ppm/C on the netlist before MS5 and the last re-solve. The added term
is nearly flat over temperature, because I_L / I_Q falls as T rises, so it
moves VREF (by 18 mV) more than its slope.

## 8. Cost of the sign-off run

The bandgap's sign-off run must fit 30 minutes on two cores, and CI 60
minutes. The CPU time of each bench at each corner, one thread, was
measured with `signoff sim signoff/bandgap.toml BENCH --corner C
--schematic` under `taskset` on one core (user and system time of the
whole command, signoff's own work included; runs of 2026-12-26 02:05 UTC).
A vref call runs its 30 mismatch samples at the corner given, so its
figure covers 31 runs; the sign-off run takes the samples at tt only.

| bench | runs a corner in the sign-off run | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| vref (31 runs a call) | 1, and 30 samples at tt | 24.9 s | 24.4 s | 22.6 s | 23.7 s | 25.2 s |
| idd (0, 27, 100 C) | 3 | 3.2 s | 3.2 s | 3.0 s | 2.7 s | 3.0 s |
| tc (one temperature sweep) | 1 | 1.6 s | 1.7 s | 1.5 s | 1.6 s | 1.3 s |
| vdd (0, 27, 100 C) | 3 | 3.2 s | 3.3 s | 3.4 s | 3.1 s | 3.4 s |

The whole run "signoff bandgap 2026-12-26 01:57 UTC", with the fault
copy of mis_sized_mirror (tc at five corners), took 33 s on two cores and
62 CPU-s; the last CI run before these changes spent 866 s on the same
items on eight cores. With the loop bench at the five corners and 0, 27
and 100 C, run "signoff bandgap 2026-12-26 05:33 UTC" took 44 s on two
cores and 80 CPU-s. With the noise, psrr and startup benches and the 20
runs of the start-up hazard list too, the spec check of run "signoff
bandgap 2026-12-26 06:41 UTC" took 64 s on four cores.

The known cases of the benches run in `make test-unit`
(tests/tcl/bandgap_bench.test: ideal decks and the cells at tt, 27 C,
live, dead and without start-up; tests/tcl/bodies.test: six .op of the
two bodies; tests/tcl/modelcheck.test: ten .op of the schematics and the
small cases). The whole tcl suite took 56 s on two cores (2026-12-26
03:29 UTC).

The projection below is for the run once every row is measured on the
extracted netlist with wire resistance, each row once, with the benches
of the open issues, 30 samples and every fault copy of the plan. The
costs of the benches not written yet come from decks written for this
estimate (ngspice alone, one thread, tt, 27 C, linear body): an .op
0.50 s, the loop's .op and two .ac sweeps 0.94 s, .noise 0.56 s, .ac for
PSRR 0.55 s, a transient on a 1 us ramp 1.03 s and on a 1 ms ramp 1.15 s.
On a copy of the schematic in which every device terminal sits on its own
node, joined to its net by 20 Ohm and 1 fF (625 pieces), they took 0.80,
0.94, 1.00, 0.77, 1.25 and 1.50 s. The projection takes those times three
times over for the extracted netlist, whose size is not known yet, and
adds 0.3 s a run for signoff and the bench's own work (a vref run cost
0.8 s against 0.5 s of ngspice). Layout checks are scaled from the
primitives' run by area and device count: Magic's and KLayout's DRC of
the three primitive cells (660 um2) took 3.4 s, so some 200 s each for
kc_bandgap and kc_bandgap_open at 40,000 um2; LVS and extraction with
wire resistance some 75 s a cell; a fault copy that is rebuilt from its
layout some 95 s before its simulations.

| item | runs | CPU-s a run | CPU-s |
|---|---|---|---|
| vref and sigma_vref (5 corners, 30 samples) | 35 | 2.7 | 95 |
| idd | 15 | 2.7 | 41 |
| tc | 5 | 7.2 | 36 |
| vdd_min | 15 | 5.3 | 80 |
| pm (loop) | 15 | 3.1 | 47 |
| noise | 15 | 3.3 | 50 |
| psrr (stretch, printed) | 15 | 2.6 | 39 |
| startup (two ramps, 0 and 100 C, final value by .op) | 20 + 20 | 4.8, 2.7 | 150 |
| start-up hazard list (both signs, five corners, 0 and 100 C) | 20 + 20 | 4.8, 2.7 | 150 |
| model_err (a nested sweep of 25 points a corner, costed as tc) | 5 | 8 | 40 |
| faults mis_sized_mirror, shorted_divider_tc (tc), shorted_divider_vref (vref) | 15 | 5.6 mean | 84 |
| rebuilds of the three fault copies | 3 | 95 | 285 |
| DRC of kc_bandgap and kc_bandgap_open | 2 | 200 | 400 |
| LVS and extraction of both | 2 | 75 | 150 |
| total | | | 1650 |

1650 CPU-s is 14 minutes on two fully used cores, against the plan's
30 minutes for the bandgap run.

### 8.1 CI on two cores

CI run "CI 2026-12-26 04:09 UTC" (a clean clone of commit dea7f3c with an
empty HOME, `taskset -c 0,1 bash .ci/run`) took 515 s for `make test`,
green, with the sign-off runs beside the unit tests: 537 unit tests
passed and the listed miss fit_models-3.1 failed, then SIGNOFF OPEN
primitives and SIGNOFF OPEN bandgap. The last CI run before these
changes ("CI 2026-12-25 22:09 UTC") took 1692 s on eight cores. The sizing suite alone took 547 s on
two cores (run of 2026-12-26 03:14 UTC) and is the longest part. With
the bandgap run's projection of 1650 CPU-s and a primitives run that
grows with the cells of the open issues, CI stays under its 60 minutes on
two cores.

## 9. Start-up rule

- The start-up stage releases only once the PNPs conduct, never on the
  current of a leg: at a low leg current the taps sit near the divider's
  share of the node voltage with the PNPs off, both taps are equal and the
  OTA's offset alone sets the loop's direction.
- The start-up bench (section 15) runs, besides the corner rows, the transient over the
  mismatch samples and with a forced OTA offset of each sign of 4.5 times
  the input-referred sigma budget, at 0 and 100 C; a run that settles with
  VREF out of its window voids, as a dead reference does (design review L3).

## 10. Hand-over model

- The Verilog-A model carries a fitted output resistance for each corner
  and temperature, not an ideal source.
- A test compares model and extracted netlist under a small DC load at the
  VREF pin, besides the unloaded 5 x 5 grid of model_err.
- The datasheet states the output resistance and the load that VREF may
  carry.

## 11. Loop bench and the phase margin

The loop bench (`loop` in benches/bandgap.tcl) takes the loop gain of
kc_bandgap_open through a Tian probe at the OTA's output: a series source
from OTA_OUT (the driver) to GATE_BUS (the load) and a current source into
OTA_OUT, both bench-only. After the .op, one .ac sweep (1 Hz to 1 GHz, 20
points a decade) injects a voltage and gives Tv = -v(OTA_OUT) / v(GATE_BUS);
a second injects a current and gives Ti = -i(driver) / i(load). The loop
gain is T = (Tv Ti - 1) / (Tv + Ti + 2), which for a driver of Thevenin
gain a and impedance Zo into a load ZL is a ZL / (Zo + ZL). Both loops
through the gate bus, the main one and the positive one through MB, A8 and
A7, are inside it. The bench prints pm_deg, the least of 180 deg plus the
phase over every frequency where |T| falls through 0 dB, and ugf_khz,
where that one falls. It voids when the .op fails a guard (section 4),
when |T| is at or below 0 dB at 1 Hz, when the phase at 1 Hz is more than
45 deg from 0 (no negative feedback at DC), when |T| is still above 0 dB
at 1 GHz, and on any ngspice fault.

Known cases (tests/tcl/loop_bench.test, in CI) are decks of ideal
elements. A two-pole loop with a finite output resistance at OTA_OUT and
a finite load at GATE_BUS read 69.509 deg at 297.99 kHz against
69.53 deg at 298.08 kHz by bisection on its transfer function; Tv alone
would have been 4.7 dB off at the crossover. The same loop with OTA_OUT
and GATE_BUS swapped in the port order (the probe turned round) voids:
|T| is -6.0 dB at 1 Hz. Two loops with two crossings each, the lesser
margin first in one and second in the other, read the lesser (56.87 deg
against 56.47 by hand, 61.54 against 61.44). Cases just inside and just
past each void condition, a guard failure and a cell without a loop
complete the file.

The sizes of 2026-12-25 missed the pm row at 0 C. The phase-margin budget
of the sizing was mended and the program solved again three times, each
recorded below with the sign-off run that measured it (schematic, five
corners, 0, 27 and 100 C).

| attempt | budget of the sizing | Cc, Rz, A6 as drawn | least pm | rows below 55 deg |
|---|---|---|---|---|
| 0, sizes of 2026-12-25 | p2 = gm_A6 / C_gb; C_in behind Ra parallel Rb; Rz = 2 / gm_A6 | 12.1 pF (7 units), 5 units, 2552 um | 45.85 deg (ff, 0 C) | tt, ff and fs at 0 C (53.62, 45.85, 51.40); run "signoff bandgap 2026-12-26 05:04 UTC" |
| 1 | the zero at or below p2 (R_z' gm_A6 at least 1 + C_x C_gb / Cc'^2 + (C_x + C_gb) / Cc'), the pole of R_z and A6's gate counted in p2's place | 13.3 pF (8 units), 8 units, 1358 um | 36.44 deg (ff, 0 C) | six of 15: 0 C at every corner, ff at 27 C; run "signoff bandgap 2026-12-26 05:07 UTC" |
| 2 | p2 = gm_A6 Cc' / (C_x C_gb + Cc' (C_x + C_gb)) counted whole, R_z' gm_A6 held within 1.1 to 1.7 with no credit for the zero, C_in behind Ra and N3's and N4's impedances | 32.1 pF (18 units), 4 units, 2301 um | 86.23 deg (ff, 100 C) | none; run "signoff bandgap 2026-12-26 05:33 UTC" |

CF's move to VSS (section 14) changed the phase margins by at most
0.54 deg (run "signoff bandgap 2026-12-26 07:08 UTC": least 86.22 deg at
ff, 100 C).

The cause was found in the loop bench's own node transfers (voltage
injection at ff, 0 C, sizes of attempt 1). The core's transfer from the
gate bus to the tap difference lagged 25.6 deg at 500 kHz; N4 lagged
14 deg and N3 2.3 deg. An added 2 pF at N4 raised N4's lag to 24.8 deg,
which puts some 2.3 pF behind N4's 34 kOhm: the input capacitance of the
pair, one resistor unit (Ra) away. Budget 0 had put that capacitance
behind Ra alone and read the tap's loss as 1.4 deg. In attempt 1, the
zero lay below p2 at most corners, the loop gain flattened between them,
and |T| crossed over at up to twice the unity-gain frequency of the
dominant pole (the product |T| f was 240 kHz at ss, 0 C at 10 to 100 kHz
while the crossover was at 437 kHz). Attempt 2's budget holds the zero
above 1.4 gm_A6 / Cc' and counts every lag linearly with no credit for
the zero, so it is conservative: the drawn loop reads 86 to 97 deg against
59 to 75 deg predicted (section 12), and Cc takes some 16,000 um2, more than
half of the program's area of 27,046 um2. A budget that credits the zero
would give the area back; it is not written.

The gain margin is not a row. At 1 MHz, where the phase passes -180 deg,
|T| read -11.8 dB at ff, 0 C and -14.6 dB at tt, 27 C in the sign-off run.

## 12. Predictions against simulation

sizing/predict.tcl evaluates the sizing's program at the drawn sizes
(cells/kc_bandgap.sizes.tcl): widths, lengths and counts as drawn,
resistors from the sheet-resistance fit, Cc by area, I_Q from the ptat
condition, I_L and I_3 from the core, I_B from MB's copy of I_L and I_T,
I_2 from A8's mirrors. It writes sizing/predictions.tsv (generated, with
its generator named in its head), from the fits of the last `make size`.
`make predictions` (benches/predictions.tcl) simulates each figure on the
schematic and compares. The tolerances are each set to catch a factor of
2 or a swapped sign: currents and supply 10 %, taps and VREF 3 %, the
offset gains 10 %, the changes of VREF with temperature and supply 40 %
of the prediction with the same sign, sigma 30 %, phase margin 5 deg,
unity-gain frequency 25 %, gate-bus capacitance 10 %, output noise 30 %.

Run "predictions 2026-12-26 07:10 UTC" (predictions of run "predict
2026-12-26 05:32 UTC", the sizes of section 3 with CF to VSS; 31 s on two
cores) read the table below. Run "predictions 2026-12-26 05:32 UTC",
before CF moved and before the noise bench, read the same figures but for
the loop's (phase margin within 0.54 deg, unity-gain frequency within
2.6 %).

| figure | corner | predicted | simulated | comparison | tolerance | status |
|---|---|---|---|---|---|---|
| I_Q (uA) | tt, 27 C | 1.671 | 1.903 | ratio 1.138 | 10 % | miss |
| I_L (uA) | tt, 27 C | 3.899 | 4.070 | ratio 1.044 | 10 % | met |
| I_3 (uA) | tt, 27 C | 2.924 | 3.053 | ratio 1.044 | 10 % | met |
| I_T (uA) | tt, 27 C | 0.999 | 1.007 | ratio 1.008 | 10 % | met |
| I_2 (uA) | tt, 27 C | 1.464 | 1.559 | ratio 1.065 | 10 % | met |
| TAP3 (mV) | tt, 27 C | 669.06 | 672.42 | ratio 1.005 | 3 % | met |
| TAP4 (mV) | tt, 27 C | 669.06 | 672.42 | ratio 1.005 | 3 % | met |
| VREF (mV) | tt, 27 C | 594.81 | 608.89 | ratio 1.024 | 3 % | met |
| supply (uA) | tt, 27 C | 13.44 | 14.29 | ratio 1.063 | 10 % | met |
| VREF(0 C) - VREF(27 C) (mV) | tt | -0.366 | +0.233 | ratio -0.636 | 40 %, same sign | miss |
| VREF(100 C) - VREF(27 C) (mV) | tt | -0.361 | -0.994 | ratio 2.752 | 40 % | miss |
| VREF(1.8 V) - VREF(1.3 V) (mV) | tt, 27 C | 0.940 | 0.191 | ratio 0.203 | 40 % | miss |
| offset gain, the derivation's | tt, 27 C | 5.956 | 5.803 | ratio 0.974 | 10 % | met |
| offset gain, the thesis's | tt, 27 C | 5.696 | 5.803 | ratio 1.019 | 10 % | met |
| sigma(VREF) (mV) | tt, 27 C | 6.502 | 7.138 | ratio 1.098 | 30 % | met |
| pm (deg) | tt, 27 C | 66.84 | 92.32 | +25.48 | 5 deg | miss |
| pm (deg) | ff, 0 C | 59.09 | 89.04 | +29.95 | 5 deg | miss |
| pm (deg) | ff, 100 C | 71.05 | 86.22 | +15.17 | 5 deg | miss |
| pm (deg) | ss, 0 C | 65.65 | 96.70 | +31.05 | 5 deg | miss |
| pm (deg) | ss, 100 C | 75.01 | 88.49 | +13.48 | 5 deg | miss |
| f_u (kHz) | tt, 27 C | 102.5 | 105.5 | ratio 1.029 | 25 % | met |
| f_u (kHz) | ff, 0 C | 147.9 | 168.4 | ratio 1.139 | 25 % | met |
| f_u (kHz) | ff, 100 C | 105.2 | 103.5 | ratio 0.985 | 25 % | met |
| f_u (kHz) | ss, 0 C | 90.75 | 94.85 | ratio 1.045 | 25 % | met |
| f_u (kHz) | ss, 100 C | 66.27 | 59.76 | ratio 0.902 | 25 % | met |
| C_gb (pF) | tt, 27 C | 4.737 | 4.715 | ratio 0.995 | 10 % | met |
| C_gb (pF) | ff, 0 C | 4.932 | 4.916 | ratio 0.997 | 10 % | met |
| C_gb (pF) | ff, 100 C | 4.627 | 4.582 | ratio 0.990 | 10 % | met |
| C_gb (pF) | ss, 0 C | 4.770 | 4.755 | ratio 0.997 | 10 % | met |
| C_gb (pF) | ss, 100 C | 4.481 | 4.439 | ratio 0.991 | 10 % | met |
| noise (uV/rtHz) | tt, 27 C | 0.784 | 1.005 | ratio 1.282 | 30 % | met |
| noise (uV/rtHz) | ss, 100 C | 0.848 | 0.982 | ratio 1.158 | 30 % | met |

The offset gain is (VREF(+1 mV) - VREF(-1 mV)) / 2 mV with a bench-only
source in series with A1's gate (`bandgap::offset`); a positive offset
raises A1's gate, so the loop settles with TAP3 below TAP4 and VREF rises,
the sign both formulas give. sigma(VREF) is over the 30 samples of
`signoff sim signoff/bandgap.toml vref --corner tt --schematic --samples 30`.

Nine comparisons miss and stay as listed misses:
- I_Q is 13.8 % high. MS5 adds 0.12 uA (3 % of the leg current) to Q1's
  emitter, which the program leaves out. One .op of one resistor unit
  (W 2.85 um, L 14.6 um, tt, 27 C, linear body) read 10.498 kOhm against
  the program's 10.726 kOhm from its sheet-resistance fit, 2.2 % low. The
  rest, some 5 %, is not traced.
- The changes of VREF with temperature miss in shape: the program
  predicts a bow of -0.36 mV at both ends (its TC condition is written at
  50 C), the schematic falls monotonically (+0.23 mV at 0 C, -0.99 mV at
  100 C). The tc row is met (20.15 ppm/C at tt); the cause is not traced.
- The line figure is 4.9 times the simulated one: the program's gds at
  low drain voltages (gds_lo) overstates the loss of OTA gain at 1.3 V.
  It errs on the safe side; the vdd_min row is met with 0.13 V to spare.
- The phase margin is 13 to 31 deg above the budget's at every corner
  (section 11): no credit is taken for the zero, and each lag is counted
  linearly.

The same comparison on the sizes before the repair (run "predictions
2026-12-26 05:07 UTC", a study run, predictions from the mended program at
those sizes) read 45.85 deg at ff, 0 C against 47.4 deg predicted by
budget 1, where budget 0 had predicted 60.2 deg for its own continuous
solution.

## 13. Crossing run

`make crossing` (benches/crossing.tcl) runs the schematic at VDD = 1.3 V
where the sizing writes its headroom bounds (sf and ss, 0 C) and its lower
common-mode bound (ss and fs, 100 C), and at ff, 100 C. The locked corner
table moves resistors and capacitors with the MOS corner, so ff resistors
against ss transistors is not a corner; two ss cases with low resistors
and capacitors are run as a study. Each case takes the vref bench at 1.3
and 1.8 V (their difference within 2 mV, the vdd_min row's band), the vdd
bench at 1.8 V, the loop bench at 1.3 V and an .op at 1.3 V with every
unit of A1 to A8 and M1 to M3, whose margin |VDS| - |VDSAT| must be
above 0. Tests: tests/tcl/crossing.test.

Run "crossing 2026-12-26 07:36 UTC" (about 30 s on two cores, the sizes
of section 3 with CF to VSS) met every case. Run "crossing 2026-12-26
05:33 UTC", with CF to VDD, read the same figures but for the loop's
(phase margin within 0.5 deg, unity-gain frequency within 3 %).

| case | VREF 1.3 V (mV) | VREF 1.8 V (mV) | difference (mV) | vdd_min (V) | pm at 1.3 V (deg) | f_u at 1.3 V (kHz) | least margin (mV) |
|---|---|---|---|---|---|---|---|
| sf, 0 C | 606.985 | 607.071 | -0.086 | 1.170 | 88.47 | 129.0 | 134.4 (A7) |
| ss, 0 C | 609.390 | 609.456 | -0.066 | 1.120 | 92.75 | 107.5 | 169.7 (A7) |
| ff, 100 C | 606.997 | 607.513 | -0.516 | 1.010 | 84.93 | 111.0 | 168.5 (A5) |
| ss, 100 C | 607.754 | 608.258 | -0.504 | 1.010 | 88.73 | 66.4 | 158.3 (A5) |
| fs, 100 C | 608.363 | 608.875 | -0.511 | 1.000 | 87.46 | 87.4 | 142.9 (A5) |
| ss, low R and C, 0 C (study) | 608.670 | 608.733 | -0.063 | 1.140 | 83.04 | 175.9 | 151.5 (A7) |
| ss, low R and C, 100 C (study) | 607.027 | 607.535 | -0.508 | 1.020 | 84.22 | 110.4 | 145.3 (A5) |

The least margin of each device over its units at 1.3 V (mV) is given
below.

| device | sf, 0 C | ss, 0 C | ff, 100 C | ss, 100 C | fs, 100 C |
|---|---|---|---|---|---|
| A1 | 188.0 | 253.3 | 489.3 | 484.6 | 554.0 |
| A2 | 189.9 | 254.7 | 490.6 | 485.5 | 554.8 |
| A3 | 758.7 | 721.6 | 479.2 | 496.4 | 441.6 |
| A4 | 756.8 | 720.2 | 478.0 | 495.5 | 440.8 |
| A5 | 235.5 | 208.0 | 168.5 | 158.3 | 142.9 |
| A6 | 1086.0 | 1051.3 | 874.1 | 875.8 | 836.3 |
| A7 | 134.4 | 169.7 | 314.8 | 315.2 | 353.7 |
| A8 | 424.1 | 460.5 | 345.4 | 362.0 | 380.0 |
| M1 | 495.3 | 495.1 | 643.0 | 647.8 | 645.2 |
| M2 | 495.3 | 495.1 | 643.0 | 647.8 | 645.2 |
| M3 | 532.8 | 532.6 | 507.9 | 513.6 | 510.2 |

A1 to A4 and A6 work in weak inversion (overdrive -180 to -356 mV), where
BSIM4's VDSAT does not fall below about 2 kT/q / Abulk (38 to 54 mV in this
run); a weakly inverted device reaches 95 % of its saturated current at
about 3 kT/q (71 mV at 0 C, 96 mV at 100 C). Every margin above is well
beyond that. The NMOS pair's tail A5 has the least room at fs, 100 C
(142.9 mV), where design review W2 placed it, and A7 at sf, 0 C.

## 14. Noise and supply rejection

The noise bench (`noise` in benches/bandgap.tcl) runs the .op (guards),
then `.noise v(vref) vdd` at 1 kHz with VREF loaded by 1 pF, and prints
vn_1k_uv. Each run folder keeps noise_devices.txt: every noise generator
of ngspice's noise1 plot at 1 kHz, summed by schematic device (the units
of one device together), largest first, with its share of the output
power and the flicker part of it. The run voids when the devices do not
sum to the total within 1 % of its power. The psrr bench runs .ac at
1 kHz with AC 1 on VDD and prints psrr_1k_db = -20 log10 |v(VREF)| (a
stretch row; a gain at or below 1e-10 reads 200 dB with a note). Both
hold the guards at the .op and again at the operating point of their own
analysis.

Known cases (tests/tcl/noise_bench.test, in CI): one kit res_xhigh_po
unit through the corrected body reads 13.192 nV/rtHz at 27 C against
sqrt(4kTR) = 13.19 nV/rtHz with R = 10.50 kOhm from its .op (and 13.44
at 100 C, R = 8.76 kOhm, within 5 %); a divider of 1.2 MOhm over 600 kOhm
reads 81.427 nV/rtHz by hand, its table 66.667 % and 33.333 %; a cell of
ideal sources reads 0 without voiding. An ideal 1:3 divider reads
9.542 dB of rejection, the same divider with its supply and ground ends
swapped 3.522 dB, a divider with a pole at 997 Hz 12.565 dB by hand.

Sign-off run "signoff bandgap 2026-12-26 07:08 UTC" (schematic items,
the sizes of section 3, CF to VSS) read the figures below (noise in
uV/rtHz, limit 1.5; rejection in dB, stretch limit 50), and run "signoff
bandgap 2026-12-26 06:41 UTC" the rejection with CF, then a PMOS
capacitor, tied to VDD.

| corner | noise 0 / 27 / 100 C | psrr 0 / 27 / 100 C | psrr, CF to VDD |
|---|---|---|---|
| tt | 1.020 / 1.005 / 0.980 | 68.74 / 68.22 / 64.58 | 51.83 / 51.67 / 50.87 |
| ss | 1.013 / 1.001 / 0.982 | 66.49 / 66.54 / 64.32 | 49.17 / 48.97 / 48.25 |
| ff | 1.020 / 1.002 / 0.972 | 70.81 / 69.42 / 64.54 | 54.45 / 54.31 / 53.38 |
| sf | 1.307 / 1.274 / 1.197 | 68.68 / 68.15 / 64.58 | 52.44 / 52.26 / 51.46 |
| fs | 0.903 / 0.899 / 0.900 | 68.73 / 68.24 / 64.57 | 51.12 / 50.98 / 50.20 |

The noise row is met with 13 % to spare at its worst point, sf, 0 C,
whose five largest contributors are:

| device | noise (uV/rtHz) | share of the power | flicker part |
|---|---|---|---|
| Q1 | 0.874 | 44.7 % | 99.6 % |
| Q2 (eight units) | 0.604 | 21.4 % | 99.2 % |
| M2 | 0.435 | 11.1 % | 78.6 % |
| M3 | 0.334 | 6.5 % | 78.6 % |
| A2 | 0.300 | 5.3 % | 44.0 % |

The PNPs' flicker noise is two thirds of the output power there and a
quarter to a half elsewhere (Q1 27 % and Q2 14 % at tt, 27 C). The
sizing counts only the PNPs' shot noise (sizing/gp.tcl, x_noise), so its
Q1 term at ss, 100 C is 66 nV/rtHz against 412 nV/rtHz on the bench. Its
totals still met their comparison (section 12: 0.784 against 1.005 at tt,
27 C, ratio 1.28; 0.848 against 0.982 at ss, 100 C, ratio 1.16; tolerance
30 %) because the other terms agree: at ss, 100 C the continuous
solution's terms (docs/sizing.md) give the OTA 640, M2 353 and M3
312 nV/rtHz, the bench A1 to A4 together 631, M2 402 and M3 304 nV/rtHz.
The PNP's missing flicker term is a finding to mend in the sizing (review
row P4); the design is not changed by it.

With CF tied to VDD the supply rejection missed its stretch limit at ss
at every temperature (48.25 dB at 100 C). CF filters A7's gate BIAS2, a
node referred to VSS; a capacitor from it to VDD carries the supply's
ripple straight into A7's current. As an NMOS capacitor with its source,
drain and body at VSS (about 4.3 pF, 9 pF with A7's gate, at tt, 27 C; MF
some 530 kOhm, so the filter's pole stays near 33 kHz) the rejection is
64.3 to 70.8 dB, the stretch row met with 14 dB to spare, while every
other figure moved by less than 0.6 deg of phase margin and 0.001 uV/rtHz
of noise (run "signoff bandgap 2026-12-26 07:08 UTC"; the comparison of
the two decks at ten points, a study run of 2026-12-26).

## 15. Start-up

The start-up bench (benches/startup.tcl, the bench `startup` of
signoff/bandgap.toml) ramps VDD from 0 V to 1.8 V in ramp_us (1 us and
1 ms, the rows' `at`) and runs a .tran from the zero state to 500 us after
the ramp, with a time step of at most a tenth of the ramp and 1 us. The
transient starts from 0 V on every node: only that shows a reference
that stays dead, since an .op at 1.8 V can reach the live state with or
without a start-up stage. The final VREF comes from a separate .op at
1.8 V (the guard point), seeded by .nodeset with the transient's last
values of VREF, the gate bus and the two ends of R1; a transient that
ends dead gives a dead .op, which the guards void. t_settle_us is the
time from VDD crossing 1.62 V until VREF enters, and stays to the end of
the run, the band of 1 % about its final value. A run voids ("did not
start") when VREF is outside the band at the end, when it entered less
than 100 us before the end, or when the line through VREF 100 us before
the end and at the end leaves the band within 100 us more.

Known cases (tests/tcl/startup_bench.test, in CI): an RC of tau = 20 us
from VDD to VREF reads 91.7054 us on the 1 us ramp and 113.8663 us on the
1 ms ramp against tau ln(100 (tau/T)(e^(T/tau) - 1)) - 0.9 T = 91.7055 and
113.8629 us by hand (tau ln 100 = 92.10 us for a step); a follower of VDD
reads 0.09 T; cases just inside and just past the band, a bump, a late
entry, a creep and a latched-low case. The copy without the start-up stage
(tests/faults/drop_startup.tcl) voids at tt, 27 C on both ramps, at ss,
0 C and at ff, 100 C: its transient ends with VREF below 10 mV. At ff,
100 C the .op of that copy reaches the live state by itself, which is why
the dead-state case of the start-up row is the transient (design review
L3, W3).

Sign-off run "signoff bandgap 2026-12-26 07:08 UTC" read the start-up
times below (us, 0 C / 100 C; limit 200 us, the stretch row 20 us), and
run "signoff bandgap 2026-12-26 06:41 UTC" those with CF, then a PMOS
capacitor, tied to VDD.

| corner | 1 us ramp | 1 ms ramp | CF to VDD: 1 us ramp | CF to VDD: 1 ms ramp |
|---|---|---|---|---|
| tt | 52.55 / 43.55 | 0 / 0 | 38.44 / 29.91 | 108.65 / 110.54 |
| ss | 64.70 / 47.93 | 0 / 0 | 45.61 / 34.04 | 111.79 / 114.16 |
| ff | 36.51 / 39.64 | 0 / 0 | 29.94 / 32.26 | 105.76 / 107.11 |
| sf | 54.09 / 40.08 | 0 / 0 | 44.27 / 45.07 | 108.28 / 110.20 |
| fs | 44.49 / 45.95 | 0 / 0 | 22.76 / 37.45 | 109.17 / 110.99 |

The startup row is met everywhere. On the 1 ms ramp VREF is inside its
band by the time VDD crosses 1.62 V and stays there (0 us). With CF tied
to VDD it was not: the supply's slope moved BIAS2 (about 7 mV high during
the ramp at tt, 0 C), VREF sat some 10 mV (1.7 %) from its final value
until the ramp ended, and the figure was the ramp's last 100 us and 5 to
15 us more. The stretch row startup_fast is met on the 1 ms ramp and
missed on the 1 us ramp (36.5 to 64.7 us), where VREF spends some 20 us
near 0.25 V after its first rise before the loop takes it up (tt, 27 C,
CF to VDD; the trace with CF to VSS is not studied). CF's move changed the
fast ramp's figure by -5 to +22 us and made the slow one 106 to 114 us
shorter.

The sizing's start-up constraint asks the injected current to slew the
gate bus by 1.2 V within 100 us (7.6 us at tt, 27 C for the continuous solution, docs/sizing.md). The drawn
start-up stage does not work that way: the gate bus rises with VDD to
1.49 to 1.80 V and falls to its final 0.67 to 0.91 V, nine tenths of the
way within 0.05 to 2.4 us on the 1 us ramp and within some 15 to 21 us of
the end of the 1 ms ramp, and never falls 1.2 V. The prediction does not
describe the circuit, a listed miss (design review B5).

The start-up hazard list (design review W4, second review case 1) is the
project's row startup_hazard in signoff/bandgap.toml: the startup bench
on the 1 ms ramp with a bench-only source in series with A1's gate of
each sign of 4.5 x 6.5 mV / 5.803 = 5.0405 mV (the sigma(VREF) budget over
the offset gain that the schematic read, section 12; the sizing's gain of
5.956 would give 4.911 mV, so the larger is used), at every corner, 0 and
100 C: 20 runs in CI, each to start and settle within the start-up row's
200 us. Run "signoff bandgap 2026-12-26 07:08 UTC" read 0 us for all
20 (run "signoff bandgap 2026-12-26 06:41 UTC", CF to VDD, 104.86 to
115.35 us); all 20 started in both.

`make startup-hazard` (benches/hazard.tcl, outside CI) runs the startup
bench over the 30 fixed-seed mismatch samples (seeds 1 to 30, the kit's
mismatch section of each corner, the seed set as signoff sets it) at every
corner, 0 and 100 C and both ramps: 600 runs.
Its run "startup-hazard 2026-12-26 07:12 UTC" (`make startup-hazard
JOBS=6`, 273 s on six cores, CF to VSS) started all 600 runs:

| corner | runs started | 1 us ramp (us) | 1 ms ramp (us) |
|---|---|---|---|
| tt | 120 of 120 | 43.1 to 54.9 | 0 |
| ss | 120 of 120 | 47.4 to 67.1 | 0 |
| ff | 120 of 120 | 35.7 to 42.6 | 0 |
| sf | 120 of 120 | 39.6 to 56.0 | 0 |
| fs | 120 of 120 | 43.6 to 49.7 | 0 |

Run "startup-hazard 2026-12-26 06:41 UTC" (CF to VDD) had started all
600 too, the 1 us ramp reading 18.6 to 56.8 us and the 1 ms ramp 105.3 to
114.6 us.

An earlier run of the same list, whose final .op was not seeded from the
transient, voided 6 of the 600 (ss, 0 C, seed 8; ss, 100 C, seed 21;
fs, 0 C, seed 3; both ramps each): each transient had started and ended
at VREF 0.6085 to 0.6198 V, but the .op landed near VREF 0.3 V with the
PTAT voltage at 1.5 to 10 mV. From that point a transient at 1.8 V left
for the live state within 50 us (ss, 0 C, seed 8 and fs, 0 C, seed 3), so
it is an unstable DC point (review row P5). MS5 at 2 % of M1's width
removed those three but put the loop bench's .op at tt, 0 C there, and
4 % the one at ss, 0 C; MS5 stays at 1 %.

## 16. Layout parts drawn so far

Three parts of kc_bandgap's layout are drawn as cells of their own and
signed off in signoff/primitives.toml (run "signoff primitives 2026-12-26
07:42 UTC": DRC, LVS with sizes and extraction clean on all six cells).
Their schematics are written from cells/kc_bandgap.sizes.tcl by
cells/kc_bandgap_spice.tcl, beside the bandgap's own.

kc_res_pair (kouri::res_string, 891.92 um2) holds two strings of 2 and 4
units of the bandgap's res_xhigh_po unit (2.85 um by 14.6 um),
interdigitated about one centre with end dummies, extracted with wire
resistance. The bench res reads |R(A) / R(B) / 0.5 - 1| with 1 uA through
each string: 0.0307 % at tt, sf and fs, 0.0269 % at ss and 0.0359 % at ff
(row res_ratio, 0.1 %). Over 30 fixed-seed mismatch samples at tt the
ratio's sigma is 0.556 %, against 0.618 % by hand from the kit's
coefficients (a unit's body of 10.41 kOhm at 0.0464 / sqrt(w l) = 0.719 %
and its heads of 89.5 Ohm at 0.063 / sqrt(w) = 3.73 % give 0.714 % a
unit, times sqrt(1/2 + 1/4) for 2 units against 4); the project's row
res_ratio_sigma holds it to 0.8 %.

kc_bandgap_res (10,280 um2, 87 units with their dummies) is the whole
resistor array of the bandgap (R1, Ra and Rb, Rc and Rd, R3a and R3b, Rz)
with the schematic's nets as ports. The centroid check reports each
string's centroid in unit pitches (x, y) from the array's centre:

| string | units | offset |
|---|---|---|
| R1 | 3 | (-0.1667, +0.1667) |
| Ra | 1 | (+0.5, +0.5) |
| Rb | 28 | (0, 0) |
| Rc | 1 | (+0.5, -0.5) |
| Rd | 28 | (0, 0) |
| R3a | 3 | (-0.1667, -0.1667) |
| R3b | 19 | (-0.0789, -0.0263) |
| Rz | 4 | (0, 0) |

Strings of one or three units cannot sit on the centre of an even array.
An .op of the extracted netlist (tt, 27 C, a study run of 2026-12-26)
read TAP3 - TAP4 = 45 uV with 0.5 V across each divider, the output
divider 0.011 % below its schematic value, R1 0.26 % and Rz 0.18 % high
through their long port tracks. The 45 uV between the taps is worth some
0.26 mV at VREF through the offset gain; R1's 0.26 % moves I_Q and VREF by
about that share.

kc_mim (kouri::mim_cap, 19,740 um2) is Cc: 18 cap_mim_m3_1 units of
29.86 um a side in 6 rows of 3, top plates (CZ) strapped on met4, bottom
plates (OTA_OUT) on met4 buses below, a p-tap ring and a met2 shield
under it. The bench mim reads the capacitance between the plates of the
extracted netlist against 18 (camimc w l + 2 cpmimc (w + l)) of the
kit's card: 33.860 pF against 32.507 pF at tt, sf and fs (+4.16 %), 37.818
against 36.558 pF at ss (+3.45 %), 30.111 against 28.600 pF at ff
(+5.28 %). The units alone read -0.49 to +0.26 % of the hand figure; the
rest is 1.438 pF of extracted wiring between the plates, 1.31 pF of it
met4 over the top plates that Magic's rules count against met3 though
the plate screens it. The bottom plate has 1.645 pF to VSS, on OTA_OUT,
the gate bus, some 35 % on top of its 4.7 pF: the loop bench has not run
with it (the bandgap is not drawn), and the phase-margin budget (section
11) does not count it. The project's stretch row mim_c (within 1 %) is
missed and printed.

kc_pmos_mirror (kouri::mos_array, 2,983 um2) holds M1, M2 and M3 as one
row of pfet_01v8 units, ABCABCBACBA (M1 = A, M2 = B, M3 = C), a dummy at
each end with every terminal at VDD, tap strips between the columns and
an n-well ring, extracted with wire resistance. The bench mirror feeds
M1 4 uA and holds N4 and N5 at N3's voltage: row mirror_ratio reads
0.0179 % at every corner (limit 0.5 %). With the sizes file's adjustment
of mis_sized_mirror (one of M1's units twice as wide) the layout and the
schematic change together and LVS passes (5,419 um2).

The ring check (checks/rings.py) finds one closed ring and one array in
each built cell: p-tap on VSS around the NMOS capacitor of kc_ptap_ring,
the nine PNP units of kc_pnp_cc3x3, the eight resistor units of
kc_res_pair, the 92 of kc_bandgap_res and kc_mim's 18 MiM units (listed,
no ring rule for them); n-well on VDD around the PMOS capacitor of
kc_nwell_ring and the 13 PMOS units of kc_pmos_mirror.

kc_nmos_diffpair (kouri::mos_array, 7,140 um2) holds A1 and A2 (5 units
each of 83.05 um by 1.56 um) in two rows of seven, `B A A D B B A` below
`D A B D B A D` (A = A1, B = A2, D a dummy), with a dummy at each row's
ends and a p-tap ring. Five units cannot split evenly over two rows, so
the two devices share one centroid 8.882 um below the array's centre. Its
input offset on the extracted netlist (the tail sinking 1 uA, the drains
held at 0.9 V, TAP4 swept about TAP3 until the drain currents are equal)
reads 5.5e-5 mV at every corner without mismatch, and a sigma of
0.177 mV over 30 fixed-seed samples at tt (the project's row
pair_offset_sigma, 0.24 mV) against 0.186 mV by hand: the kit's combined
library varies nfet_01v8's threshold alone, 3.356 mV um / sqrt(w l) a
unit, 0.1318 mV for a device of 647.79 um2, times sqrt(2).
