* kit case (garbled): the resbody card's tc2 is a word, not a number
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody r0 r1 resbody r = {500*l/w}
.model resbody r tc1 = -2e-3 tc2 = two tnom = 25
.ends sky130_fd_pr__res_xhigh_po
