* kit case: an old cpmimc in a comment, the live one below it
* cpmimc = 9.99e-15 (old value, not loaded)
.param
+ camimc=  2.00e-15  ; Units: farad/micrometer^2
+ cpmimc = 0.19e-15 ; Units: farad/micrometer
