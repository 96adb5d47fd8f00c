* Tapered clock driver for the spine
.subckt outdrv in out vdd vss
xstage1n stage1 in vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ fanout 2.6
xstage1p stage1 in vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2 as=1.904p ad=1.064p ps=12.56u pd=6.36u
xstage2n stage2 stage1 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u $ fanout 2.5
xstage2p stage2 stage1 vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=4 as=3.816p ad=2.736p ps=23.72u pd=15.92u
xstage3n stage3 stage2 vss vss sg13_lv_nmos w=15.6u l=0.13u ng=4 as=4.134p ad=2.964p ps=25.52u pd=17.12u $ fanout 2.3
xstage3p stage3 stage2 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=10 as=7.92p ad=6.84p ps=47.6u pd=39.8u
xstage4n out stage3 vss vss sg13_lv_nmos w=36u l=0.13u ng=10 as=7.92p ad=6.84p ps=47.6u pd=39.8u $ 0.55 pF of spine at the slow corner in 57 ps
xstage4p out stage3 vdd vdd sg13_lv_pmos w=84u l=0.13u ng=20 as=17.22p ad=15.96p ps=100.6u pd=91.6u
.ends outdrv
