* Tri-state phase detector
.subckt pfd ref fb en up upb dn dnb vdd vss

* shape ref into a short clock
* Both flops must see the same clock state while they reset, because RESET_B to Q of sg13g2_dfrbp_1
* depends on it. A fixed pulse, shorter than the reset loop, removes the dependence on the duty cycle
* of ref and fb. The pulse is about 0.2 ns at tt and 0.29 ns at slow, above the flop's minimum width.
Xrefinv refb ref vdd vss sg13g2_inv_1
Xrefdly1 ref_d1 refb vdd vss sg13g2_dlygate4sd1_1
Xrefdly2 ref_d2 ref_d1 vdd vss sg13g2_inv_1
Xrefdly3 ref_d3 ref_d2 vdd vss sg13g2_inv_1
Xrefpulse ref_clkb ref ref_d3 vdd vss sg13g2_nand2_1
Xrefclk ref_clk ref_clkb vdd vss sg13g2_inv_1

* shape fb alike
Xfbinv fbb fb vdd vss sg13g2_inv_1
Xfbdly1 fb_d1 fbb vdd vss sg13g2_dlygate4sd1_1
Xfbdly2 fb_d2 fb_d1 vdd vss sg13g2_inv_1
Xfbdly3 fb_d3 fb_d2 vdd vss sg13g2_inv_1
Xfbpulse fb_clkb fb fb_d3 vdd vss sg13g2_nand2_1
Xfbclk fb_clk fb_clkb vdd vss sg13g2_inv_1
* load fbb like the two retiming flops load refb
Xfbload1 fb_spare1 fbb vdd vss sg13g2_inv_1
Xfbload2 fb_spare2 fbb vdd vss sg13g2_inv_1

* phase flops
Xflopup qup qupb ref_clk vdd rstb vdd vss sg13g2_dfrbp_1
Xflopdn qdn qdnb fb_clk vdd rstb vdd vss sg13g2_dfrbp_1

* retime en on the second falling edge of ref
* The divider takes run on a falling edge and starts on the next rising edge, so the phase flops are
* released on the falling edge after that, half a period before the first compared edges. en low
* clears both flops at once, which also fixes their state at power-up.
Xflopen1 enr1 enr1b refb vdd en vdd vss sg13g2_dfrbp_1
Xflopen2 enr enrb refb enr1 en vdd vss sg13g2_dfrbp_1

* reset loop
Xboth bothb qup qdn vdd vss sg13g2_nand2_1
Xdelay both bothb vdd vss sg13g2_inv_1
Xreset rstb both enrb vdd vss sg13g2_nor2_2

* up outputs
* The pass gate stands in for the second inverter of the complement path, so up and upb switch
* within a few ps of each other at every corner. Its widths were tuned in simulation.
Xupa up_a qup vdd vss sg13g2_inv_2
Xupi up_i up_a vdd vss sg13g2_inv_2
Xupbdrv upb up_i vdd vss sg13g2_inv_8
XupTGn up_a vdd up_t vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ matches the inv_2 fall
XupTGp up_a vss up_t vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u $ 1.75u let up fall 10 to 18 ps after upb rose
Xupdrv up up_t vdd vss sg13g2_inv_8

* dn outputs, built exactly like up
Xdna dn_a qdn vdd vss sg13g2_inv_2
Xdni dn_i dn_a vdd vss sg13g2_inv_2
Xdnbdrv dnb dn_i vdd vss sg13g2_inv_8
XdnTGn dn_a vdd dn_t vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as XupTGn
XdnTGp dn_a vss dn_t vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u $ as XupTGp
Xdndrv dn dn_t vdd vss sg13g2_inv_8
.ends pfd
