* Tri-state phase detector with its dn output stage left out
.subckt pfd ref fb en up upb dn dnb vdd vss
Xflopup qup qupb ref_clk vdd rstb vdd vss sg13g2_dfrbp_1
Xflopdn qdn qdnb fb_clk vdd rstb vdd vss sg13g2_dfrbp_1
Xupa up_a qup vdd vss sg13g2_inv_2
Xupi up_i up_a vdd vss sg13g2_inv_2
Xupbdrv upb up_i vdd vss sg13g2_inv_8
Xupdrv up up_a vdd vss sg13g2_inv_8
.ends pfd
