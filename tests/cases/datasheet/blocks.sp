* area cases
.subckt inner a b vss
XM1 a b vss vss sg13_lv_nmos w=2u l=0.3u ng=1
XC1 a vss cap_cmim w=10u l=10u
.ends
.subckt outer a b vss vdd
XR1 a b rppd w=1u l=20u $ 20 um2
Xi1 a b vss inner
Xi2 b a vss inner
Xg1 a b vdd vss sg13g2_inv_1
Xw a vss cparasitic c=5f
.ends
