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

VREF is the tap of the output divider R3a + R3b fed by M3, so it has an
output resistance of the order of R3a parallel R3b and needs a buffer to
drive a load.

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
filter: four long NMOS devices on at VDD (MF) and a PMOS capacitor (CF).

The start-up stage is self-biased and releases on the PNP branch's
conduction, not on a leg current. MS1, a weak always-on pull-up, holds the
node SU high; MS2, gated by N3, pulls SU low once Q1 conducts. While SU is
high, MS3 pulls the gate bus down with a current limited to 1.6 to 3 uA,
and MS4 pulls the load mirror's gate down so that A4 holds A6's gate at
VDD. Without MS4 the circuit had a second DC solution with no current: the
unbiased first stage left A6's gate where leakage put it, and A6, 2.6 mm
wide, held the gate bus high against MS3 (seen in the upward VDD sweep at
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
| res_xhigh_po width | 1.887 um | 2.85 um |
| R1 : R_ab : R3 (units) | 1 : 9.682 : 7.710 | 3 : 29 : 22 |
| Ra, Rb (units) | alpha = Ra/R_ab = 0.0056 | 1, 28 |
| R3a, R3b (units) | | 3, 19 |
| M1 : M3 (W ratio) | 1 : 0.717 | 4 : 3 units |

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
01:58 UTC read the box TC of the linear body 0.449 to 0.451 ppm/C below the
whole expression's at every corner (limit 0.5 ppm/C) and the same minimum
VDD at every corner and at 0, 27 and 100 C (limit 1 mV). The whole
expression's tc at sf needed itl1 = 1000. The linear body reads TC
systematically low by that much. The worst corner (fs) reads 29.94 ppm/C
linear and 30.39 ppm/C whole, against 40. In CI, tests/tcl/bodies.test
holds the two bodies to each other by .op at tt at 0, 27 and 100 C: VREF
within 0.2 mV (the run above read 0.07 mV at most).

## 6. Figures of the schematic

Sign-off run "signoff bandgap 2026-12-26 01:57 UTC" (signoff 1.6c,
`signoff run signoff/bandgap.toml`, schematic items, linear body, MS1 at
18 um) read the figures below; the limits are the specification's.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| vref (mV, 27 C) | 575 to 625 | 608.82 | 609.14 | 608.44 | 606.88 | 610.07 |
| tc (ppm/C) | 40 | 23.77 | 23.51 | 23.41 | 16.43 | 29.94 |
| idd (uA, 0 / 27 / 100 C) | 20 | 13.44 / 14.31 / 17.03 | 11.65 / 12.45 / 15.01 | 15.85 / 16.82 / 19.77 | 13.31 / 14.18 / 16.91 | 13.56 / 14.43 / 17.14 |
| vdd_min (V, 0 / 27 / 100 C) | 1.3 | 1.12 / 1.08 / 1.01 | 1.12 / 1.08 / 1.01 | 1.12 / 1.08 / 1.01 | 1.17 / 1.12 / 1.04 | 1.08 / 1.04 / 1.00 |

The 30 mismatch samples at tt read a mean VREF of 607.14 mV and a sigma of
6.80 mV (limit 8 mV; the sizing allotted 6.5 mV), from 593.80 to
623.30 mV. The last run before these changes read 5.76 mV. The same 30
seeds draw a different realisation under each body and each ngspice
behaviour, since the kit's mismatch is drawn instance by instance in the
order ngspice evaluates it: the whole expression read 5.76 mV with hsa and
7.24 mV without, and the linear body 6.80 mV under both (runs of
2026-12-26). A unit's own mismatch is the same under both bodies (0.72 %
and 0.77 % sigma over 30 seeds, 0.71 % by the kit's coefficient). A
30-sample sigma is uncertain by some 13 %, so the three figures do not
differ beyond their sampling. The supply current at ff, 100 C is 19.77 uA,
1.2 % under its limit: the row with the least margin.

## 7. Fault mis_sized_mirror

The fault draws one of M1's four units twice as wide, through an
adjustment in the sizes file, and its build rewrites the netlists. M1 then
carries 1 + delta = 1.25 times M2's current. With the taps held equal, N3
and N4 sit at one voltage, and the PTAT voltage across R1 gains
Vt ln(1 + delta I_L / I_Q). At tt, I_L / I_Q is 2.54 at 0 C and 1.86 at
100 C (.op of the schematic before the last re-solve), which gives
11.57 mV at 0 C and 12.28 mV at 100 C: a slope of 7.1 uV/K across R1,
some 34 uV/K at VREF through m3 R3b / R1 = 4.75, so about 56 ppm/C by the
box method at first order, against the row's 40 ppm/C. The fault copy of
sign-off run "signoff bandgap 2026-12-26 01:57 UTC" read 96.8 to
103.3 ppm/C at the five corners (99.5 at tt), so spec:tc fails as it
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
items on eight cores.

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
- The start-up bench runs, besides the corner rows, the transient over the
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
