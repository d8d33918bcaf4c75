* test case: the bandgap core made linear, each source's gain to VREF
*
* Ideal elements only: Q1 and Q2 as resistors re, M1 .. M3 as
* transconductors from the gate bus, the OTA one pole of gain aota.
* Every noise and offset source is a zero-valued independent source;
* the control block prints GAIN NAME VALUE for each, the open-loop
* tap difference per ampere of M1 (LOOP), and VREF after a step of
* the offset with the OTA's pole (SETTLE), then DONE.

* ---- parameters -------------------------------------------------------------

.param R1       = 27e3
.param re       = 13e3
.param Rab      = 255e3
.param Rb       = 120e3
.param R3a      = 80e3
.param R3b      = 120e3
.param m3       = 1.3
.param gm       = 40e-6
.param aota     = 1e7
.param ota_sign = 1
.param cota     = 0.01

* ---- node N3: Q1 and the divider Ra, Rb -------------------------------------

G_m1   0    n3   gate 0  {gm}
I_m1   0    n3   dc 0
I_q1   n3   0    dc 0
V_q1   n3   q1   dc 0
R_q1   q1   0    {re}
R_a    n3   ra   {Rab - Rb}
V_ra   ra   t3   dc 0
R_b    t3   rb   {Rb}
V_rb   rb   0    dc 0

* ---- node N4: R1, Q2 and the divider Rc, Rd ---------------------------------

G_m2   0    n4   gate 0  {gm}
I_m2   0    n4   dc 0
R_1    n4   r1   {R1}
V_r1   r1   e2   dc 0
V_q2   e2   q2   dc 0
R_q2   q2   0    {re}
R_c    n4   rc   {Rab - Rb}
V_rc   rc   t4   dc 0
R_d    t4   rd   {Rb}
V_rd   rd   0    dc 0

* ---- M3 and the output divider ----------------------------------------------

G_m3   0    d3   gate 0  {m3 * gm}
I_m3   0    d3   dc 0
R_3a   d3   r3a  {R3a}
V_r3a  r3a  vref dc 0
R_3b   vref r3b  {R3b}
V_r3b  r3b  0    dc 0

* ---- OTA ---------------------------------------------------------------------

* Output rises with T3 - T4: a rise of the gate bus lowers T3 - T4
V_os   t3   t3o  dc 0
G_ota  0    ota  t3o t4  {ota_sign * aota}
R_ota  ota  0    1
C_ota  ota  0    {cota}
V_gate gate ota  dc 0

.control
set num_threads=1

* closed loop
foreach src v_os i_m1 i_q1 i_m2 i_m3 v_q1 v_q2 v_r1 v_ra v_rb v_rc v_rd v_r3a v_r3b
    tf v(vref) $src
    let gain = transfer_function
    echo "GAIN $src $&gain"
end

* 1 mV step of the offset through the OTA's pole, from rest
alter v_os dc = 1e-3
tran 1n 400n uic
let vend = v(vref)[length(v(vref)) - 1]
echo "SETTLE $&vend"
alter v_os dc = 0

* open loop: gate bus from V_gate alone
alter g_ota gain = 0
tf v(t3, t4) v_gate
let loop = transfer_function / @g_m1[gain]
echo "LOOP $&loop"
echo "DONE"
.endc
.end
