# Test input: kc_bandgap's sizes as drawn on 2026-12-26, with its comments left out.
set kc_bandgap_sizes {
    array   3x3
    N       8
    ota     nmos
    res_w   2.85
    res_l   15.04
    res {
        R1   3
        Ra   1
        Rb   28
        Rc   1
        Rd   28
        R3a  3
        R3b  19
        Rz   5
    }
    mos {
        M1   {pfet 29.7   3.58  4  1}
        M2   {pfet 29.7   3.58  4  1}
        M3   {pfet 29.7   3.58  3  1}
        MB   {pfet 6.98   3.58  1  1}
        A1   {nfet 96.46  2.06  4  1}
        A2   {nfet 96.46  2.06  4  1}
        A3   {pfet 89.23  0.61  8  1}
        A4   {pfet 89.23  0.61  8  1}
        A5   {nfet 82.52  4.09  1  1}
        A6   {pfet 98.16  0.61  26 1}
        A7   {nfet 73.76  4.09  2  1}
        A8   {nfet 20.63  4.09  1  1}
        MF   {nfet 1      20    1  4}
        CF   {pfet 20     20    2  1}
        MS1  {pfet 0.42   18    1  4}
        MS2  {nfet 2      1     1  1}
        MS3  {nfet 0.5    20    1  1}
        MS4  {nfet 0.5    20    1  1}
        MS5  {pfet 1.19   3.58  1  1}
    }
    mim {
        Cc   {29.37 29.37 7}
    }
    adjustments {}
}
