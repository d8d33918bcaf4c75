* kit case (garbled): a passive corner file with no camimc
.param
+ cpmimc = 0.19e-15 ; Units: farad/micrometer
+ cvpp_cor = 1.00
