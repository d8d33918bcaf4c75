* kit case: one 2.85 x 20 um unit, R at 27, 0 and 100 C
xr a 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=20
isense 0 a dc 1u

.control
foreach t 27 0 100
  option temp=$t
  op
  let r = v(a)/1u
  echo "R$t = $&r"
end
.endc
.end
