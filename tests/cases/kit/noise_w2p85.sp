* kit case: one 2.85 x 20 um unit, R and noise at 27 C
xr a 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=20
isense 0 a dc 1u ac 1

.control
option temp=27
op
let r = v(a)/1u
echo "R27 = $&r"

* noise of the unbiased unit
alter isense dc=0
noise v(a) isense lin 2 1k 2k

* A noise run of one point leaves no integrated plot, so the spectrum
* would not be the previous plot; two points keep it there.
setplot previous
let f = frequency[0]
let vn = onoise_spectrum[0]
echo "FREQ = $&f"
echo "NOISE = $&vn"
.endc
.end
