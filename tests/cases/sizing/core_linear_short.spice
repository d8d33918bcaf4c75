* test case (garbled): core_linear.spice's output without v_rd's line
*
* Every line that core_linear.spice prints at its own values but
* GAIN v_rd, and DONE at the end.
.param R1 = 27e3
V_x  a 0 dc 1
R_x  a 0 {R1}
.control
set num_threads=1
op
echo "GAIN v_os -14.9278"
echo "GAIN i_m1 86893.2"
echo "GAIN i_q1 -86893.2"
echo "GAIN i_m2 -242893"
echo "GAIN i_m3 120000"
echo "GAIN v_q1 6.6841"
echo "GAIN v_q2 -6.07233"
echo "GAIN v_r1 -6.07233"
echo "GAIN v_ra -6.6841"
echo "GAIN v_rb 8.24372"
echo "GAIN v_rc 6.07233"
echo "GAIN v_r3a 0"
echo "GAIN v_r3b 1"
echo "SETTLE -0.0149278"
echo "LOOP -10450.3"
echo "DONE"
.endc
.end
