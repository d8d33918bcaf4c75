* kit case: made-up body, card tc1 -2e-3, tc2 1e-6 (continued), tnom 25
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param rb = {500*l/w}
rend1 r0 t1 reshead r = 10
rend2 t2 r1 reshead r = 10
rbody t1 t2 resbody r = {rb*
+ (1+0.01*abs(v(t1,t2)))}
.model resbody r tc1 = -2e-3
+ tc2 = 1e-6 tnom = 25
.model reshead r tc1 = 1e-4 tc2 = 0 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
