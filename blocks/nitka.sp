* NITKA analog top
.subckt nitka ref rst nsel b0 b1 b2 b3 b4 icp0 icp1 icp2 icp3 pre0 pre1 hold pump_en
+ vco_en div_run out_en bias_en vint vprop fb clk100 fb100 spine vdd vss

* bias
Xbias bias_en ivco icpp icpi iout vcm vvar vmid vlo vhi vdd vss bias

* oscillator and buffers
Xosc vint vprop b0 b1 b2 b3 b4 vco_en ivco vvar ckd ckp ckn vdd vss osc
Xw_ckd ckd vss cparasitic c=6f
Xw_ckp ckp vss cparasitic c=4f
Xw_ckn ckn vss cparasitic c=4f

* feedback divider, N = 25 (P = 1001) or 26 (P = 1010)
Xnsel nsel_b nsel vdd vss sg13g2_inv_1
Xdiv ckd ref nsel_b nsel vss vdd div_run fb vdd vss div
Xw_fb fb vss cparasitic c=8f

* PFD and pumps
Xpfd ref fb pump_en up upb dn dnb vdd vss pfd
Xw_up up vss cparasitic c=3f
Xw_upb upb vss cparasitic c=3f
Xw_dn dn vss cparasitic c=3f
Xw_dnb dnb vss cparasitic c=3f
Xpumps up upb dn dnb pump_en icp0 icp1 icp2 icp3 hold pre0 pre1 vmid vlo vhi icpp icpi vprop vint vdd vss pumps

* loop filter, 50 um from the pumps and 150 um from the oscillator
Xlf vprop vint vcm vss lf
Xw_vprop vprop vss cparasitic c=20f
Xw_vint vint vss cparasitic c=20f

* clocks for the logic
Xrun div_hold div_run vdd vss sg13g2_inv_1
Xfb100 fb div_hold fb100 vdd vss div2
Xclk100 ref rst clk100 vdd vss div2

* core clock
Xoutdiv ckp ckn out_en iout core vdd vss outdiv
Xw_core core vss cparasitic c=4f
Xoutdrv core spine_near vdd vss outdrv
Xspine spine_near spine vss spine
.ends nitka
