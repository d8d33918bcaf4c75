* kit case: cpmimc given as an expression, not a number
.param
+ camimc=  2.00e-15  ; Units: farad/micrometer^2
+ cpmimc = 'cpm*1.1' ; Units: farad/micrometer
