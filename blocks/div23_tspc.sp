* First 2/3 divider cell, E-TSPC
.subckt div23_tspc clk m hold a ab vdd vss

* compute next A, swallow ratioed
* The swallow stack has no PMOS counterpart. It wins against the two-high pull-up while the clock
* is low, so the pull-up stays two devices high and the critical rise of x stays short. The modulus
* sits on top because it is low in most cycles, and then x carries no junction of the stack.
Xpx1 nx a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ A on the supply side, so nx is charged during the high half
Xpx2 x clk nx vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ x must rise within the low half
Xnx1 x a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ light, A is the critical node
Xnx2 x m ns vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ holds x under 0.3 V against the pull-up
Xnx3 ns w vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as nx2

* evaluate on the rising edge
* The clock device sits on top, so the falling y does not couple back into x. Precharge ny as well
* as y, because a discharged ny took a third of the charge of y at the rising edge, and at slow the
* drooping y left A floating half low, so x could not rise in the next low half.
Xpy1 y clk vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ precharge within the low half
Xpy2 ny clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ charges only the stack node
Xny1 y clk ny vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ y falls early in the high half, before A can rise
Xny2 ny x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as ny1
Xny3 ny hold vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ held state, small so that an edge meeting the release still counts

* drive A
* A must settle fully within the high half, since it floats while the clock is low.
Xpa1 a y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 6 fF of A loads
Xna1 a clk na vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ A falls to ground within the high half at slow
Xna2 na y vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ as na1
Xpi1 ab a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ first inverter of the clock of cell 2
Xni1 ab a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pi1

* remember A for the swallow
* u follows not A while the clock is low and w takes not u on the rising edge, so w is A or B.
Xpu1 nu a vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ u must be high before the edge that follows a fall of A
Xpu2 u clk nu vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as pu1
Xnu1 u a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ light, A is the critical node
Xpw1 w u vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives one stack gate
Xnw1 w u nw vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ w must fall within the high half after a swallow, even at slow
Xnw2 nw clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as nw1, clock at the bottom so the edge does not lift w
.ends div23_tspc
