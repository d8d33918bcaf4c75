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
since the schematic drew some 6 % more than the program there. The kit's nfet_01v8 gives NaN at ss for W 0.42 um with L of
19.5 um or more above threshold, so no such device is drawn.

## 4. DC benches

benches/bandgap.tcl holds the DC benches, run by signoff as command benches
(signoff/bandgap.toml): vref and idd (.op), tc (an .op at each of 0, 5 ..
100 C, box method) and vdd (an .op at 1.8 V and VDD swept upward from 0 V
in 10 mV steps). Each deck includes the corrected res_xhigh_po body ahead
of the kit's models. Every figure rests on two guards: VREF inside 0.4 to
0.8 V and the PTAT voltage across R1 at or above 20 mV; a run whose guard
fails prints no figure and fails. tc takes a separate .op at each temperature:
a .dc temp sweep took some four times as long (gmin stepping at most
points), and without the body's noise source it reached false solutions. The
resistor body keeps its noise source in the vdd sweep too. Without it the
kit's expression, which goes negative at tens of volts, let Newton reach
points of -10 kV and +150 V and hold them to the sweep's end; with it such
trial points are rejected, at the cost of gmin stepping at most points
(some six minutes a sweep).

## 5. Figures of the schematic

Sign-off run "signoff bandgap 2026-12-25 20:28 UTC" (signoff 1.6c,
`signoff run signoff/bandgap.toml`, schematic items) read the figures
below; the limits are the specification's.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| vref (mV, 27 C) | 575 to 625 | 608.88 | 609.20 | 608.51 | 606.95 | 610.14 |
| tc (ppm/C) | 40 | 24.22 | 23.96 | 23.86 | 16.88 | 30.39 |
| idd (uA, 0 / 27 / 100 C) | 20 | 13.43 / 14.30 / 17.02 | 11.64 / 12.44 / 15.00 | 15.84 / 16.81 / 19.75 | 13.30 / 14.17 / 16.90 | 13.55 / 14.41 / 17.13 |
| vdd_min (V, 0 / 27 / 100 C) | 1.3 | 1.12 / 1.08 / 1.01 | 1.12 / 1.08 / 1.01 | 1.12 / 1.08 / 1.02 | 1.17 / void / 1.04 | 1.08 / 1.04 / 1.00 |

The 30 mismatch samples at tt read a mean VREF of 606.43 mV and a sigma of
5.76 mV (limit 8 mV; the sizing allotted 6.5 mV), from 595.46 to
619.33 mV. One of the 15 upward VDD sweeps (sf, 27 C) was void: ngspice
gave up on the point at 1.42 V (gmin stepping, source stepping and the
transient operating point all failed; a second try with a 1 TOhm shunt on
every node gave up at 1.48 V). The vdd bench now goes on from the next
point with a fresh operating point when a sweep stops on a live point
(both guards hold there), at most four times, and says so in its note; a
sweep that stops on a dead point still voids. In CI run "CI 2026-12-25
21:38 UTC" the sf, 27 C sweep went on from 1.43 V with itl1 = 1000 and
read 1.12 V; every other figure equals the table's. The supply current at ff, 100 C is 19.75 uA,
1.2 % under its limit: the row with the least margin.

## 6. Fault mis_sized_mirror

The fault draws one of M1's four units twice as wide, through an
adjustment in the sizes file, and its build rewrites the netlists. M1 then
carries 1 + delta = 1.25 times M2's current. With the taps held equal, N3
and N4 sit at one voltage, and the PTAT voltage across R1 gains
Vt ln(1 + delta I_L / I_Q). At tt, I_L / I_Q is 2.54 at 0 C and 1.86 at
100 C (.op of the schematic before the last re-solve), which gives
11.57 mV at 0 C and 12.28 mV at 100 C: a slope of 7.1 uV/K across R1,
some 34 uV/K at VREF through m3 R3b / R1 = 4.75, so about 56 ppm/C by the
box method at first order, against the row's 40 ppm/C. The fault copy of
sign-off run "signoff bandgap 2026-12-25 20:28 UTC" read 99.1 ppm/C at tt
and 96.3 to 102.8 ppm/C at the five corners, so spec:tc fails as it must;
the first-order figure leaves out the change of I_L / I_Q that the fault
itself makes. A 25 % wider unit (delta = 0.0625) read only 28.5 ppm/C on
the netlist before MS5 and the last re-solve. The added term is nearly
flat over temperature, because I_L / I_Q falls as T rises, so it moves
VREF (by 18 mV) more than its slope.

## 7. Start-up rule

- The start-up stage releases only once the PNPs conduct, never on the
  current of a leg: at a low leg current the taps sit near the divider's
  share of the node voltage with the PNPs off, both taps are equal and the
  OTA's offset alone sets the loop's direction.
- The start-up bench runs, besides the corner rows, the transient over the
  mismatch samples and with a forced OTA offset of each sign of 4.5 times
  the input-referred sigma budget, at 0 and 100 C; a run that settles with
  VREF out of its window voids, as a dead reference does (design review L3).

## 8. Hand-over model

- The Verilog-A model carries a fitted output resistance for each corner
  and temperature, not an ideal source.
- A test compares model and extracted netlist under a small DC load at the
  VREF pin, besides the unloaded 5 x 5 grid of model_err.
- The datasheet states the output resistance and the load that VREF may
  carry.
