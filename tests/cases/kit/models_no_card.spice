* kit case (garbled): the body subcircuit has no resbody card
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rend1 r0 t1 reshead r = 10
rbody t1 t2 resbody r = {500*l/w}
rend2 t2 r1 reshead r = 10
.model reshead r tc1 = 1e-4 tc2 = 0 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
