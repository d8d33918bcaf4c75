# Sizing kc_bandgap from code

The first part of this page is written by hand (sizing/derivations.md): the
circuit equations that the geometric program (sizing/gp.tcl) rests on,
derived from first principles. The rest is the report of the last run of
`make size`, written by sizing/size.tcl.

Reference: the thesis on sizing this circuit with a geometric program,
chapter 5 ("design example": its constraints 1 to 7 and table 5.3) and
chapter 4 for the models it fitted. Circuit: the architecture notes,
section 2. Units: W, L um; I uA; R MOhm (uA x MOhm = V); gm, gds uS; C pF.

## 1. The core

Q1 is one PNP unit at N3; Q2 is N units in series with R1 at N4; D = ln N.
M1 and M2 (equal) feed N3 and N4 with the same current I_L. Across Q1 lies
the divider Ra + Rb, across R1 + Q2 the divider Rc + Rd, with Ra = Rc and
Rb = Rd; R_ab = Ra + Rb. The OTA holds its inputs, the taps Rb/R_ab of
each divider, equal. Bases and collectors are at VSS.

**D is set by the drawn array.** N is 8, 24 or 48 for the 3 x 3, 5 x 5 and
7 x 7 common-centroid arrays of kouri::pnp_array, so D = ln N is a
constant of each program, and the array's drawn area (guard ring
included, measured on the cell by sizing/pnp_area.tcl into
sizing/pnp_arrays.tsv) is a constant of its objective. The program is
solved once for each array; the sizes written are the 3 x 3 one's, the
array that is built.

**Equal taps give equal node voltages.** With equal dividers, equal taps
mean V(N3) = V(N4) = V. Each divider then carries V / R_ab, so the PNP
branches carry equal currents: I_Q1 = I_Q2 = I_Q = I_L - V / R_ab.

**PTAT current.** Q1 at I_Q has V = VEB1 = Vt ln(I_Q / Is); each unit of
Q2 carries I_Q / N, so VEB2 = Vt ln(I_Q / (N Is)). V = I_Q R1 + VEB2, so

    I_Q R1 = VEB1 - VEB2 = Vt ln N = (kT/q) D          (constraint ptat)

**First-order temperature compensation.** VREF = I_3 R3b with I_3 = m3 I_L,
m3 = W_M3 / W_M (equal lengths), and I_L = I_Q + VEB1 / R_ab, so

    VREF = m3 (R3b / R1) (kT/q) D + m3 (R3b / R_ab) VEB1

All resistors are of one material and width, so their drift cancels in the
ratios R3b/R1 and R3b/R_ab. It stays in the absolute current: I_Q =
(kT/q) D / R1 goes as T / R(T), and VEB1 is taken at that current. Along
this bias law the slope of VEB is shallower than at a fixed current by
k/q + Vt |tc1|, about 86 + 64 = 150 uV/K with res_xhigh_po's tc1 of about
-2470 ppm/C (design review S1). dVREF/dT = 0 at T_tc gives

    R_ab (k/q) D = R1 |dVEB/dT|(T_tc)                   (constraint tc)

with |dVEB/dT| the fitted slope of one unit along the law (dveb_dt_ptat):
sizing/fit.tcl feeds the unit I_Q (T/T0) R(T0)/R(T), R a res_xhigh_po unit
of the corrected body (benches/kit.tcl) at the corner's sheet resistance.
The condition is written at T_tc = 50 C, the centre of the 0 to 100 C box:
VREF(T) is then a parabola about the box's centre, and its second-order
bow costs about half of what it costs with the condition at 27 C. The
slope is taken at 50 C and at the current there, I_Q (323.15/300.15)/rho,
rho = R(50 C)/R(27 C).

**Leg current as a monomial.** From ptat, (k/q) D / R1 = I_Q / T0 (T0 =
300.15 K), and from tc, R_ab = T0 |dVEB/dT|(T_tc) / I_Q. So

    I_L = I_Q + VEB1(I_Q) / R_ab = I_Q + VEB1(I_Q) I_Q / (T0 |dVEB/dT|(T_tc))

a function of I_Q alone (and, through rho, faintly of W_R). gp.tcl fits it
as a monomial c I_Q^a W_R^b by least squares over the PNP fit's current
range and the resistor's widths (gp::leg_fit), with the same slope as tc
(constraint leg); its error is in the report. A geometric program cannot
hold the posynomial equality itself; written as I_Q + VEB1/R_ab <= I_L it
would let the solver raise I_L above the circuit's value wherever a larger
current helps.

**The core at a corner.** Every resistor at corner c and temperature T is
rho times its value at tt, 27 C, rho = rsh(c, T) / rsh(tt, 27) from the
resistor fits (a monomial in W_R). The PTAT law then gives I_Q' = I_Q
(T / T0) / rho, VEB1' is the corner's fit at I_Q', and the leg current
I_L' = I_Q' + VEB1' / (rho R_ab) is fitted as a monomial in I_Q and W_R in
the same way as at tt. The OTA's bias is a copy of the leg current, so
every branch current of the circuit is its tt value times I_L' / I_L at
that corner. This is what the schematic must build: a bias drawn from the
core, not from a separate reference.

**VREF and the output divider.** VREF = I_3 R3b (constraint vref). M3's
drain, at the top of R3 = R3a + R3b, is set to M1's and M2's drain voltage
VEB1 so that the three mirror transistors see the same VDS:
I_3 R3 = VEB1 (constraint drain_match), R3b <= R3 (r3_tap). The mirror
ratio I_3 / I_L = W_M3 / W_M is constraint mirror_ratio.

## 2. Small-signal gains to VREF

The loop holds tap3 - tap4 at the OTA's input offset, so every small
source in the core reaches VREF through the gate-driven current dI_g of
M1 and M2. Let re = Vt / I_Q, the emitter resistance of Q1 and of Q2's N
units together; the ptat condition makes re / R1 = 1 / D exactly, at every
temperature. Let G3 = 1/re + 1/R_ab and G4 = 1/(R1 + re) + 1/R_ab, the
conductances at N3 and N4, beta = Rb / R_ab and alpha = Ra / R_ab. The
node equations

    dI_g + i1 = G3 dV3 - (va + vb) / R_ab
    dI_g + i2 = G4 dV4 - v2 / (R1 + re) - (vc + vd) / R_ab
    beta (dV3 - dV4) = Vos + beta (va - vc) - alpha (vb - vd)

(i1, i2 currents into N3 and N4; v2 a voltage in series with R1 and Q2;
va .. vd voltages in series with Ra .. Rd) give, with K = G4 / (G3 - G4)
= (1 + (1 + 1/D) R1 / R_ab) / D,

    dI_g = K i1 - (K + 1) i2 - (K + 1) v2 / (R1 + re) - K G3 Vos / beta
           - (K / re) va + K (1/R_ab + G3 alpha / beta) vb
           + ((K + 1) / (R1 + re)) vc - ((K + 1) / R_ab + K G3 alpha / beta) vd

and VREF = R3b (m3 dI_g + i3) + v3b, with i3 M3's own current and v3b a
voltage in series with R3b; R3a, fed by M3's current, does not reach VREF.
sizing/core.tcl gives these gains; tests/sizing/core.test holds each
against a linear ngspice deck of the same core, within 1e-6 at two points.
Every gain is a posynomial in R1, R_ab, Rb, R3b and the widths, since re =
R1 / D. A current in M2 reaches VREF about three times as strongly as one
in M1 (K + 1 against K, with K near 0.5): the loop pins M2's total current
to the PTAT law, so M2's error moves the gate bus, while M1's goes mostly
into Q1.

**Offset gain.** The OTA's offset reaches VREF as

    gain_os = m3 R3b K G3 / beta
            = m3 (R3b / Rb) (R_ab / R1) (1 + (1 + 1/D) R1/R_ab) (1 + R1 / (D R_ab))

The thesis writes (R3/R1)(R2/Rb) with R2 = R_ab, 17.8 in its design
(17.8 x 550 uV = 9.79 mV). The form m3 R3b (R_ab / (R1 Rb) + 1 / Rb) of
the previous issue kept the second term, the current that the offset
drives through the dividers, but dropped the terms in re / R1 = 1 / D, which
are not small: at D = ln 8 they add some 9 % (tests/sizing/core.test's
near-design point: 13.58 against 14.93 simulated). The program uses the
exact form.

## 3. The OTA, either input type

A two-stage OTA with a Miller capacitor Cc. The transistor table of each
input type (gp::table):

| device | PMOS input | NMOS input | current |
|---|---|---|---|
| A1, A2 pair | pfet | nfet | I_T / 2 each |
| A3, A4 load mirror | nfet | pfet | I_T / 2 each |
| A5 tail | pfet | nfet | I_T |
| A6 second stage | nfet | pfet | I_2 |
| A7 second-stage source | pfet | nfet | I_2 |
| A8 bias diode | pfet | nfet | I_B |

Low-frequency gain A_V = gm_A1 / (gds_A2 + gds_A4) x gm_A6 / (gds_A6 +
gds_A7). The thesis's constraint 7 keeps A_V >= 316.23 R3b / Rb at tt,
27 C (av_gain). No systematic offset: (W/L)_A6 / (W/L)_A4 = 2 I_2 / I_T
(ota_balance); A5 and A7 mirror A8 (bias_tail, bias_stage2).

The input type is a discrete choice, so each program is solved with both
and the feasible one with the smaller objective is written. An NMOS pair
sits under taps near the PNP nodes (Rb / R_ab up to 1), which lowers the
offset gain by beta too.

## 4. Constraints at their corners

Each constraint below is held at every corner named, with that corner's
fits; the program keeps one constraint a corner, so the worst one binds.
A saturation margin is Vsat = 2 / (gm/I) + 4 kT/q.

| group | constraint | corners |
|---|---|---|
| supply | (2 I_L + I_3 + I_T + I_2 + I_B)' <= i_max (row idd) | ff, 100 C (low R: every branch follows 1/R) |
| headroom, upper | PMOS: tap + VSG_A1 + Vsat_A5 <= VDD; VSG_M1 + Vsat_A6 <= VDD. NMOS: tap + VSG_A3 + Vsat_A1 <= VDD + VGS_A1; VSG_M1 + Vsat_A7 <= VDD. Both: VEB1 + Vsat_M1 <= VDD; I_3 R3 + Vsat_M3 <= VDD | sf and ss, 0 C, VDD = vdd_min |
| headroom, lower | PMOS: VGS_A3 + Vsat_A1 <= tap + VSG_A1; Vsat_A7 <= VSG_M1. NMOS: VGS_A1 + Vsat_A5 <= tap; Vsat_A6 <= VSG_M1 | ss and fs, 100 C |
| line | gain_os (vdd_max - vdd_min) / A_V <= line_max, gds at the low drain voltages (gds_lo) | sf and ss, 0 C; ff, 100 C |
| temperature | tc (above) | tt, 50 C |
| noise | sum of every source's power x gain^2 <= noise_max^2 | ss, 100 C; sf, 0 and 100 C |
| mismatch | sigma(VREF)^2 <= sigma_max^2; the thesis's offset and resistor-area constraints | tt, 27 C |
| stability | phase lost beyond the dominant pole <= pm_loss; null_lo <= R_z gm_A6 <= null_hi | ff and ss, 0 and 100 C |
| startup | v_slew C_gb / I_SU <= t_slew, I_SU = su_ratio I_2 | tt, 27 C; ff and ss, 0 and 100 C |
| area | transistors + resistors + PNP array + Cc <= a_max | |

Where the tap is tap = (Rb / R_ab) VEB1 at the corner. Two right sides
are posynomials (the NMOS pair's upper bound and the PMOS pair's lower
bound); each is replaced by its condensed monomial at the round's point
(below), which lies at or below it everywhere, so the constraint is only
made safer.

**Line regulation.** M1..M3 have their sources at VDD, so the gate bus and
the OTA's output follow VDD: from vdd_min to vdd_max it moves 0.5 V, and
the OTA's input error of 0.5 V / A_V reaches VREF through gain_os (design
review S3). The mirror's own output conductance cancels to first order:
an equal relative change of M1, M2 and M3 moves VREF by R3b m3 gds (K -
(K + 1) + 1) = 0.

**Noise at 1 kHz.** The terms are: the OTA's input noise, 2 S_A1 + 2
(gm_A3 / gm_A1)^2 S_A3 (S = sfl + sth, each device's gate-referred noise)
times gain_os^2; M1, M2 and M3's drain noise gm^2 S times (m3 R3b K)^2,
(m3 R3b (K + 1))^2 and R3b^2; Q1's shot noise 2 q I_Q' times (m3 R3b K)^2;
Q2's, 2 q I_Q' through re, times (m3 R3b (K + 1) / (D + 1))^2; each
resistor's thermal noise (the corrected body's sres R) times its voltage
gain squared. The OTA's second stage is divided by the first stage's gain
and left out; the kit gives res_xhigh_po no flicker noise.

**sigma(VREF).** The variance terms at tt, 27 C, each a device's own
sigma times its gain to VREF (design review S2, B4, B5):
- the OTA's input offset (the pair's and the load's Pelgrom terms) times gain_os;
- M1, M2 and M3's current, sigma(I)/I = sqrt(A_beta^2 + (gm/I)^2 A_VT^2) / sqrt(W L)
  for one device, times VREF K, VREF (K + 1) and VREF. A common change of
  M1, M2 and M3 cancels, as in line regulation; this is the M1-M2 and
  M3-M1 mismatch of the allocation. The mirror's tolerance comes from this
  sum and not from a fixed 1 %;
- each divider resistor, sigma(R)/R = A_R / sqrt(W_R L) for one device, as
  a voltage alpha VEB1 (Ra, Rc) or beta VEB1 (Rb, Rd) times its gain; R1,
  carrying I_Q, as a voltage Vt D; R3b as VREF sigma(R3b)/R3b;
- Q1 and Q2's VEB, Vt sigma(Is)/Is for one unit and Vt sigma(Is)/Is /
  sqrt(N) for Q2, from the mismatch section of the PNP card (std 0.01662
  of is_slope times 0.13, which the kit comments out, so ngspice draws
  none).

The plan's divider term VEB1^2 alpha^2 sum A_R^2 / (W L) times gain_os^2 is
the difference that unequal ratios put between the nodes N3 and N4,
alpha VEB1 (dRb - dRa - dRd + dRc); its gain to VREF is gain_os x beta, not
gain_os (the node difference reaches the taps through beta). The
per-resistor terms above are exact to first order and include that factor.
alpha = 1 - beta is not a monomial, so it is taken from the previous
round (below).

**Phase-margin budget.** The loop's unity-gain frequency is bounded by
w_u = gm_A1 gm_M beta R1' / Cc' (the core's transfer from the gate-driven
current to the tap difference is beta ((R1 + re) || R_ab - re || R_ab),
below beta R1). The second stage has two nodes: A6's gate X (C_x, the cgg
of A6 from the fits) and the gate bus (C_gb, cgg of M1 + M2 + M3: the
simulator's gate capacitance at the operating point). With Cc between
them through the nulling resistor R_z, the second pole, the zero and a
third pole are

    p2 = gm_A6 Cc' / (C_x C_gb + Cc' (C_x + C_gb))
    z  = 1 / (Cc' (R_z' - 1 / gm_A6))
    p3 = 1 / (R_z' C_x)

The program holds null_lo <= R_z' gm_A6 <= null_hi (1.1 and 1.7) at every
stability corner: the zero stays in the left half plane and at or above
1.4 gm_A6 / Cc', and the budget takes no credit for it. The band is that
wide because R_z' falls some 23 % from 0 to 100 C while gm_A6, a copy of
the core's PTAT current in weak inversion, stays nearly flat. Each input of the
pair (cgg of A1, C_in) sees Ra in series with the impedance of N3 or N4,
re || R_ab and (R1 + re) || R_ab; the two taps' lags enter the tap
difference weighted by those impedances, which makes the core's delay
C_in (Ra + re || R_ab + (R1 + re) || R_ab). Since re = R1 / D, the sum of
the two impedances is kappa R1 (1 + 2/D), kappa (gp::core_share, just
below 1) taken at the round's point as lambda is. The phase lost beyond
the dominant pole is then

    w_u (1/p2 + R_z' C_x + R_core C_in + C_m / (2 gm_A3))

with R_core = Ra' + kappa R1' (1 + 2/D) and C_m = 2 cgg_A3 the load mirror's
gate node (design review S5). Cc' is Cc times the MiM capacitance per area
at the corner over its tt value (kit::camimc: 1.778, 2.00 and 2.231
fF/um^2 at ff, tt and ss); R' is a resistor times the corner's sheet
resistance over its value at tt, 27 C. The budget of 0.52 rad leaves a
phase margin of 60 deg.

Two earlier budgets missed the loop bench (docs/bandgap.md, the
prediction table). The first took p2 = gm_A6 / C_gb, left C_x and R_z out
and put C_in behind the divider's Thevenin resistance Ra || Rb alone: its
design read 45.9 deg at ff, 0 C against 60 deg predicted. The loop
bench's node transfers showed the tap node's lag some 20 deg at the
crossover, the pair's input capacitance seen through N4's 34 kOhm. The
second held the zero at or below p2 (R_z' >= (1 + C_x C_gb / Cc'^2 + (C_x
+ C_gb) / Cc') / gm_A6) and counted p3 alone: with the zero below p2 at
most corners the loop gain flattened between them and crossed over up to
twice as high as w_u (36.4 deg at ff, 0 C).

**Start-up.** The start-up stage must slew the gate bus by v_slew within
t_slew: v_slew C_gb / I_SU <= t_slew at each corner of the cgg fits. Its
current I_SU is a copy of the OTA's second-stage current, su_ratio I_2
(0.5), so that the second stage overrides a start-up that has not yet
released, and the injection is limited (architecture notes, section 2).

## 5. Mismatch areas (thesis constraints 3 and 4)

A resistor's relative sigma is A_R / sqrt(W L), so W L >= (A_R / sigma)^2:
49 um^2 for the thesis's 7 % um at 1 %. With R = rsh L / W the area is
R W^2 / rsh, a monomial. The thesis's constraint 3 stays (r_area_*).

A mirror's current sigma, the thesis's equation 5.2, is
(A_beta + 2/(VGS - Vth) A_VT) / sqrt(W L). At the thesis's numbers (A_VT
14.9 mV um, A_beta 0.4 % um, VGS - Vth = 50 mV, 0.3 %) this gives
((0.004 + 40 x 0.0149) / 0.003)^2 = 40,000 um^2, not the 3,600 um^2 that its
text prints (architecture notes, section 4). The program no longer holds
the mirror to a fixed sigma: its terms are in the sigma(VREF) sum.

## 6. Rounds, refits and infeasibility

alpha and the two condensed constraints need a point. The first round
takes a fixed start point (gp::start), each later round the previous
round's solution; alpha is taken no lower than 0.01, and where it swings
back the geometric mean of the last two is used. Rounds go on until alpha
moves less than 0.1 % and the objective less than 0.05 %. Then every fit
whose range the solution leaves is refitted around it (half to twice each
size and current, at every corner where that fit is used) and the rounds
start again; with `-local 1` every fit used is refitted once around the
settled solution. MOS devices wider than 100 um are fitted as fingers of
at most 100 um, as a layout draws them (a single finger above the kit's
widest bin, 1010 um, finds no model); no width exceeds w_max and no
length l_max.

When a program is infeasible, each group except the core (whose
equalities are never relaxed) is relaxed alone, its right sides times a
slack s >= 1 with s minimised. The report names every group whose
relaxation alone makes the program feasible, with its least s: those
groups conflict with the rest. A limit of the specification is never
changed by this: the factors are a diagnosis, not a sizing.
