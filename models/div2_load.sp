* DIV2 as its input load
* The settling run reads neither fb100 nor clk100, so each DIV2 there is only the clock input stage of its
* sg13g2_dfrbp_1 (XN2, XP2, XN3 and XP3 of the kit cell), which loads fb or ref as the whole cell does.
.subckt div2_load in vdd vss
XN2 clkneg in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XP2 clkneg in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XN3 clkpos clkneg vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XP3 clkpos clkneg vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
.ends div2_load
