* kit case: cpmimc given twice
.param
+ camimc=  2.00e-15  ; Units: farad/micrometer^2
+ cpmimc = 0.19e-15 ; Units: farad/micrometer
+ cpmimc = 0.35e-15 ; Units: farad/micrometer
