# Sizing kc_bandgap from code

The first part of this page is written by hand (sizing/derivations.md): the
circuit equations that the geometric program (sizing/gp.tcl) rests on,
derived from first principles. The rest is the report of the last run of
`make size`, written by sizing/size.tcl.

Reference: the thesis on sizing this circuit with a geometric program,
chapter 5 ("design example": its constraints 1 to 7 and table 5.3) and
chapter 4 for the models it fitted. Circuit: the architecture notes,
section 2. Units: W, L um; I uA; R MOhm (uA x MOhm = V); gm, gds uS.

## The core

Q1 is one PNP unit at N3; Q2 is N units in series with R1 at N4; D = ln N.
M1 and M2 (equal) feed N3 and N4 with the same current I_L. Across Q1 lies
the divider Ra + Rb, across R1 + Q2 the divider Rc + Rd, with Ra = Rc and
Rb = Rd; R_ab = Ra + Rb. The OTA holds its inputs, the taps Rb/R_ab of
each divider, equal. Bases and collectors are at VSS.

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
-2470 ppm/C (8 % of 1.9 mV/K; design review S1). dVREF/dT = 0 at T0 gives

    R_ab (k/q) D = R1 |dVEB/dT|                         (constraint tc)

with |dVEB/dT| the fitted slope of one unit along the law (dveb_dt_ptat):
sizing/fit.tcl feeds the unit I_Q (T/T0) R(T0)/R(T), R a res_xhigh_po unit
of the corrected body (benches/kit.tcl) at the corner's sheet resistance.
In ngspice the kit's own body is flat over temperature (design review L2),
so a fit on it would see no drift at all.

**Leg current as a monomial.** From ptat, (k/q) D / R1 = I_Q / T0, and from
tc, 1 / R_ab = (k/q) D / (R1 |dVEB/dT|) = I_Q / (T0 |dVEB/dT|). So

    I_L = I_Q + VEB1 / R_ab = I_Q (1 + VEB1 / (T0 |dVEB/dT|)) = I_Q h(I_Q)

with the same slope along the law. h depends on I_Q alone and slowly
(about 2.3 at 1 uA); gp.tcl fits it as a monomial c I_Q^e over the PNP
fit's range and writes I_L = c I_Q^(1+e)
(constraint leg). A geometric program cannot hold a posynomial equality;
written as an inequality I_Q + VEB1/R_ab <= I_L it would let the solver
raise I_L above the circuit's value wherever a larger current helps (the
mirror's gm/I falls with current), so the fitted monomial is used; its fit
error is in the report.

**VREF and the output divider.** VREF = I_3 R3b (constraint vref). M3's
drain, at the top of R3 = R3a + R3b, is set to M1's and M2's drain voltage
VEB1 so that the three mirror transistors see the same VDS:
I_3 R3 = VEB1 (constraint drain_match), R3b <= R3 (r3_tap). The mirror
ratio I_3 / I_L = W_M3 / W_M is constraint mirror_ratio.

## Offset propagation

Let the OTA have an input offset Vos. The taps then differ by Vos, so
V(N3) - V(N4) = d = Vos R_ab / Rb. In small signal, with r_e = Vt / I_Q the
emitter resistance of Q1 and of the N units of Q2 together:

    dV3 = r_e x,   dV4 = (R1 + r_e) y,   dI_L = x + dV3/R_ab = y + dV4/R_ab,

x, y the changes of the PNP branch currents. Eliminating x:
y (r_e R1 / (R_ab a) - R1) = d with a = 1 + r_e/R_ab, so
y = -d / R1 (1 + O(r_e/R_ab)), and dI_L = y (1 + (R1 + r_e)/R_ab). To first
order in r_e / R_ab:

    dVREF = m3 R3b dI_L = -m3 R3b (1/R1 + 1/R_ab) (R_ab/Rb) Vos
    gain_os = m3 R3b (R_ab / (R1 Rb) + 1 / Rb)

The thesis writes (R3/R1)(R2/Rb) with R2 = R_ab, 17.8 in its design
(17.8 x 550 uV = 9.79 mV); the second term, m3 R3b / Rb, is the current that
the offset drives through the dividers themselves, about 14 % more at the
thesis's resistor values (its table 5.5: (R3/R1)(R2/Rb) = 17.54 and
R3/Rb = 2.54 from the lengths at one width). The program keeps both terms.
Constraint offset: gain_os^2 sigma(Vos)^2 <= vrefos_max^2, with

    sigma(Vos)^2 = A_VT,p^2 / (W_A1 L_A1) + (gm_A4/gm_A1)^2 A_VT,n^2 / (W_A3 L_A3)
                 + (I/gm)_A1^2 (A_beta,p^2 / (W_A1 L_A1) + A_beta,n^2 / (W_A3 L_A3))

for the PMOS input pair A1, A2 and its NMOS load A3, A4 (Pelgrom, the
pair's coefficients: sqrt(2) times the one-device coefficients that
sizing/fit.tcl reads from the kit).

## OTA gain

A two-stage OTA: PMOS pair A1, A2 at I_T/2 each into the NMOS mirror A3, A4;
second stage A6 (NMOS) at I_2 with source A7 (PMOS); tail A5 and A7 mirror
the bias diode A8. Low-frequency gain:

    A_V = gm_A1 / (gds_A2 + gds_A4) x gm_A6 / (gds_A6 + gds_A7)

The error at the OTA's input, V_out / A_V, reaches VREF like an offset.
The thesis's constraint 7 keeps it small: A_V >= 316.23 R3 / Rb (50 dB
over the divider's ratio; R3 here is R3b, the resistor that sets VREF),
written as 316.23 (R3b/Rb)(gds_A2 + gds_A4)(gds_A6 + gds_A7) / (gm_A1 gm_A6)
<= 1 (constraint av_gain). No systematic offset: (W/L)_A6 / (W/L)_A4 =
2 I_2 / I_T (ota_balance); A5 and A7 mirror A8 (bias_tail, bias_stage2).

## Mismatch areas (thesis constraints 3 and 4)

A resistor's relative sigma is A_R / sqrt(W L), so W L >= (A_R / sigma)^2:
49 um^2 for the thesis's 7 % um at 1 %. With R = rsh L / W the area is
R W^2 / rsh, a monomial.

A mirror's current sigma, the thesis's equation 5.2, is
(A_beta + 2/(VGS - Vth) A_VT) / sqrt(W L); the program puts the fitted gm/I
in place of 2/(VGS - Vth). At the thesis's numbers (A_VT 14.9 mV um,
A_beta 0.4 % um, VGS - Vth = 50 mV, 0.3 %) this gives
((0.004 + 40 x 0.0149) / 0.003)^2 = 40,000 um^2, not the 3,600 um^2 that its
text prints (architecture notes, section 4).

## Headroom and current at tt

Supply current 2 I_L + I_3 + I_T + I_2 + I_B <= i_max (supply). The OTA's
input: tap voltage (Rb/R_ab) VEB1 + |VGS_A1| + 2/(gm/I)_A5 <= VDD_min
(cm_in), 2/(gm/I) standing for the tail's saturation voltage; its output:
|VGS_M1| + 2/(gm/I)_A6 <= VDD_min (hr_stage2). These are written at tt,
27 C; the worst-corner forms (design review O3, L1) come with the next
sizing step.
