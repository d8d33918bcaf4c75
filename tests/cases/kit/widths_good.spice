* kit case: the five made-up width subcircuits
.subckt sky130_fd_pr__res_xhigh_po_0p35 a b s mult=1 l=1
xunit a b s sky130_fd_pr__res_xhigh_po l=l w=0.35 mult=mult
.ends sky130_fd_pr__res_xhigh_po_0p35
.subckt sky130_fd_pr__res_xhigh_po_0p69 a b s mult=1 l=1
xunit a b s sky130_fd_pr__res_xhigh_po l=l w=0.69 mult=mult
.ends sky130_fd_pr__res_xhigh_po_0p69
.subckt sky130_fd_pr__res_xhigh_po_1p41 a b s mult=1 l=1
xunit a b s sky130_fd_pr__res_xhigh_po l=l w=1.41 mult=mult
.ends sky130_fd_pr__res_xhigh_po_1p41
.subckt sky130_fd_pr__res_xhigh_po_2p85 a b s mult=1 l=1
xunit a b s sky130_fd_pr__res_xhigh_po l=l w=2.85 mult=mult
.ends sky130_fd_pr__res_xhigh_po_2p85
.subckt sky130_fd_pr__res_xhigh_po_5p73 a b s mult=1 l=1
xunit a b s sky130_fd_pr__res_xhigh_po l=l w=5.73 mult=mult
.ends sky130_fd_pr__res_xhigh_po_5p73
