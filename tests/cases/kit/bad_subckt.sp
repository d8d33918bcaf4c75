* kit case (garbled): a unit of a width subcircuit that no kit has
xr a 0 0 sky130_fd_pr__res_xhigh_po_nokit l=20
isense 0 a dc 1u

.control
op
let r = v(a)/1u
echo "R27 = $&r"
.endc
.end
