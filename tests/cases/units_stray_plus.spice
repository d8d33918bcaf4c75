+ m=2
* test case (garbled): a continuation line with nothing to continue.
.subckt stray A VSS
.ends stray
