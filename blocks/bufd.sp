* Divider clock buffer
.subckt bufd inp inn out en vdd vss

* invert the enable
XMen_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMen_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* amplify the live side
XCin_p inp gate_p cap_cmim w=7.75u l=7.75u $ 90 fF against about 25 fF of gate passes 0.78 of the tank swing
XRfb_p first_p gate_p vss rppd w=0.5u l=96u $ 50 kohm self-bias, settled about 6 ns after enable
XMhead_p head_p enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ twice the stage PMOS, so the header drops under 0.1 V
XMin_pp first_p gate_p head_p vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 2.5 to 1 puts the trip point near vdd/2 with the header in series
XMin_pn first_p gate_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ a linear stage at the trip point needs fan-out 1 to gain at 5.7 GHz
XMclr_p first_p enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the chain, so the output sits low when disabled

* load the other tank side alike
XCin_n inn gate_n cap_cmim w=7.75u l=7.75u
XRfb_n first_n gate_n vss rppd w=0.5u l=96u
XMhead_n head_n enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMin_np first_n gate_n head_n vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMin_nn first_n gate_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMclr_n first_n enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMmid_np dummy first_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ copy of the live second stage, so both tank sides see the same load
XMmid_nn dummy first_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* drive the divider
XMmid_pp mid first_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMmid_pn mid first_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ fan-out 1.5 into the output stage
XMout_p out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ 26 fF of divider input and wire, 30 ps edges at the slow corner
XMout_n out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
.ends bufd
