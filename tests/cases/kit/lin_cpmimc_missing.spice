* kit case: a passive corner file with no cpmimc
.param
+ camimc=  2.00e-15  ; Units: farad/micrometer^2
+ xcpmimc = 0.19e-15 ; a longer name that holds it
