* kit case (garbled): the resbody card has no tc1
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody r0 r1 resbody r = {500*l/w}
.model resbody r tc2 = 1e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
