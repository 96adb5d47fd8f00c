* Output divider clock buffer
.subckt bufo inp inn outp outn en vdd vss

* invert the enable
XMen_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMen_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* amplify inp to outn
XCin_p inp gate_p cap_cmim w=7.3u l=7.3u $ 80 fF against about 22 fF of gate passes 0.78 of the tank swing
XRfb_p first_p gate_p vss rppd w=0.5u l=96u $ 50 kohm self-bias, settled about 6 ns after enable
XMhead_p head_p enb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=8 as=4.095p ad=3.42p ps=26.14u pd=21.04u $ twice the stage PMOS, so the header drops under 0.1 V
XMin_pp first_p gate_p head_p vdd sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u $ 2.5 to 1 puts the trip point near vdd/2 with the header in series
XMin_pn first_p gate_p vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u $ linear at the trip point, so it runs at fan-out 1 to keep a gain at 5.7 GHz
XMclr_p first_p enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the chain, so the outputs sit low when disabled
XMmid_pp mid_p first_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMmid_pn mid_p first_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ fan-out 1.3 into the output stage
XMout_pp outn mid_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 19 fF of CML gate and wire, 32 ps edges at the slow corner
XMout_pn outn mid_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* amplify inn to outp
XCin_n inn gate_n cap_cmim w=7.3u l=7.3u
XRfb_n first_n gate_n vss rppd w=0.5u l=96u
XMhead_n head_n enb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=8 as=4.095p ad=3.42p ps=26.14u pd=21.04u
XMin_np first_n gate_n head_n vdd sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
XMin_nn first_n gate_n vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XMclr_n first_n enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMmid_np mid_n first_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMmid_nn mid_n first_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMout_np outp mid_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMout_nn outp mid_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends bufo
