* LC oscillator core
.subckt vco outp outn vint vprop b0 b1 b2 b3 b4 en ibias vvar tail cs vdd vss

* delay the tail behind en
* Turn the tail on about 10 ns after en so that the buffers' self-bias settles first. A tank
* swing on an unbiased buffer input drives its gate 0.5 V below ground. The NAND turns it off at once.
XRdelay en en_slow vss rppd w=0.5u l=192u $ 100 kohm into 100 fF, 7 to 14 ns to the NAND threshold over the corners
XCdelay en_slow vss cap_cmim w=8.16u l=8.16u
XMnand_pa tail_off en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ charges the 0.7 pF switch gate in 1 ns
XMnand_pb tail_off en_slow vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as nand_pa
XMnand_na tail_off en nand_mid vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ stack of two, as nand_pa
XMnand_nb nand_mid en_slow vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as nand_na
XMon_n tail_on tail_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak against mon_p, so that tail_on rises early, as mirror_out falls
XMon_p tail_on tail_off vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ lifts the 0.9 pF of ccomp in 1 ns

* mirror the bias current, 34 to 1
XMref ibias ibias vdd vdd sg13_lv_pmos w=36u l=0.9u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u $ mtail's density, 100 uA at 0.62 V gate drive at the slow corner

* filter the mirror gate
* The bias block and mref put about 1e-18 A^2/Hz on the tail at 1 MHz, which the oscillator turns into
* -82 dBc/Hz through its 100 MHz/mA pushing. The gate filter takes that below -120 dBc/Hz.
XRgate ibias gate vss rhigh w=0.5u l=186u $ 0.6 Mohm, pole at 7 kHz with 40 pF, so its own noise is -118 to -120 dBc/Hz at 1 MHz
XCgate1 gate vdd cap_cmim w=70.7u l=70.7u $ 4 x 7.5 pF and mtail's 9 pF, cap_cmim because a MOS cap this size would leak 16 to 31 nA through rgate
XCgate2 gate vdd cap_cmim w=70.7u l=70.7u
XCgate3 gate vdd cap_cmim w=70.7u l=70.7u
XCgate4 gate vdd cap_cmim w=70.7u l=70.7u
* Short rgate while the tail is off, so that the gate settles within 4 us of the bias start and not
* with the filter's 24 us time constant. The switch opens just before the tail switch closes.
XMbypass ibias tail_off gate vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.6 V of gate drive at the slow corner
* Give back the charge that mtail's channel takes from the gate as it leaves triode. With rgate
* open, the step would stay on the gate for tens of microseconds.
XCcomp tail_on gate cap_cmim w=24.5u l=24.5u $ 0.9 pF times vdd against about 1.1 pC
XMtail mirror_out gate vdd vdd sg13_lv_pmos w=1224u l=0.9u ng=306 as=233.76p ad=232.56p ps=1348.88u pd=1340.28u $ 3.2 to 3.5 mA, 1100 um2 of gate for a quarter of the 1 MHz noise of 408u/0.3u
XMswitch tail tail_off mirror_out vdd sg13_lv_pmos w=400u l=0.13u ng=100 as=77.2p ad=76p ps=446.6u pd=438u $ only 0.7 V of gate drive, so wide enough to drop 0.1 V
XCtail tail vss cap_cmim w=51.64u l=51.64u $ 4 pF shorts the mirror noise at 2f0 and resonates with the filter coil at 2.5 GHz

* cross-couple the pair
XMpair_p outp outn cs cs sg13_lv_pmos w=184u l=0.13u ng=46 as=36.16p ad=34.96p ps=210.08u pd=201.48u $ 1.7 mA at gm/ID 10.5 gives gm 17 mS, (gm Rp)^2 = 4.2 at the slow corner
XMpair_n outn outp cs cs sg13_lv_pmos w=184u l=0.13u ng=46 as=36.16p ad=34.96p ps=210.08u pd=201.48u $ as pair_p
XCcs cs vss cap_cmim w=10u l=10u $ with the pair, tunes the 1.04 nH filter coil to 2f0
XCfix outp outn cap_cmim w=3.06u l=3.06u $ 28 fF a side centres the range at 4.67 to 5.61 GHz

* tune with vint
XCvi_p outp vi_p cap_cmim w=14.49u l=14.49u $ 315 fF passes 0.8 of the tank swing to the gate
XCvi_n outn vi_n cap_cmim w=14.49u l=14.49u
XMvi_p vint vi_p vint vss sg13_lv_nmos w=42u l=0.25u ng=42 rfmode=1 as=8.28p ad=7.98p ps=60.56u pd=57.96u $ Kvi 160 MHz/V at 5.0 GHz, 0.25 um for a 3.5 to 1 swing at Q 16
XMvi_n vint vi_n vint vss sg13_lv_nmos w=42u l=0.25u ng=42 rfmode=1 as=8.28p ad=7.98p ps=60.56u pd=57.96u
XRvi_p vi_p vvar vss rppd w=0.5u l=19u $ 10 kohm settles the gate in 5 ns and loads the tank by 2%
XRvi_n vi_n vvar vss rppd w=0.5u l=19u

* tune with vprop
XCvp_p outp vp_p cap_cmim w=13.42u l=13.42u $ same ratio to its varactor as cvi_p
XCvp_n outn vp_n cap_cmim w=13.42u l=13.42u
XMvp_p vprop vp_p vprop vss sg13_lv_nmos w=36u l=0.25u ng=36 rfmode=1 as=7.14p ad=6.84p ps=52.28u pd=49.68u $ Kvp 150 MHz/V at vprop = vdd/2
XMvp_n vprop vp_n vprop vss sg13_lv_nmos w=36u l=0.25u ng=36 rfmode=1 as=7.14p ad=6.84p ps=52.28u pd=49.68u
XRvp_p vp_p vvar vss rppd w=0.5u l=19u
XRvp_n vp_n vvar vss rppd w=0.5u l=19u
XCvvar vvar vss cap_cmim w=89.4u l=89.4u $ 12 pF with the bias block's 4.1 pF takes the vvar divider's noise from -110 to -117 dBc/Hz at 1 MHz, and vvar still settles to 0.1 mV in 7.7 us of the bias start

* bias the off switches at vdd/2
* An off switch node swings 0.5 V with the tank. At vdd/2 its junctions stay reverse-biased
* and its gate sees at most 1.1 V.
XRbank_hi vdd vbank vss rppd w=0.5u l=192u $ 2 x 100 kohm, 6 uA
XRbank_lo vbank vss vss rppd w=0.5u l=192u
XCbank vbank vss cap_cmim w=14.14u l=14.14u

* switch band bit 0
* Each bit is binary in capacitance and switch width, with the low bits trimmed up by 17%, 7% and 2%
* because the bias resistors and the mux add a fixed off capacitance to every bit.
XCb0_p outp x0 cap_cmim w=3.37u l=3.37u $ 17 fF, a 30 to 35 MHz step at the top of the range
XCb0_n outn y0 cap_cmim w=3.37u l=3.37u
XMsw0 x0 b0 y0 vss sg13_lv_nmos w=7.7u l=0.13u ng=2 as=2.618p ad=1.463p ps=16.76u pd=8.46u $ 0.45 um per fF, Q 40 when on and 4.8 to 1 in capacitance
XRx0 x0 z0 vss rppd w=0.5u l=96u $ 50 kohm loads the tank by 1.5% for the whole bank
XRy0 y0 z0 vss rppd w=0.5u l=96u
XMdn0 z0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static mux, no current
XMup0 z0 b0 vbank vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch band bit 1
XCb1_p outp x1 cap_cmim w=4.56u l=4.56u
XCb1_n outn y1 cap_cmim w=4.56u l=4.56u
XMsw1 x1 b1 y1 vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XRx1 x1 z1 vss rppd w=0.5u l=96u
XRy1 y1 z1 vss rppd w=0.5u l=96u
XMdn1 z1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMup1 z1 b1 vbank vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch band bit 2
XCb2_p outp x2 cap_cmim w=6.29u l=6.29u
XCb2_n outn y2 cap_cmim w=6.29u l=6.29u
XMsw2 x2 b2 y2 vss sg13_lv_nmos w=26.6u l=0.13u ng=8 as=6.0515p ad=5.054p ps=36.89u pd=29.64u
XRx2 x2 z2 vss rppd w=0.5u l=96u
XRy2 y2 z2 vss rppd w=0.5u l=96u
XMdn2 z2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMup2 z2 b2 vbank vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch band bit 3
XCb3_p outp x3 cap_cmim w=8.79u l=8.79u
XCb3_n outn y3 cap_cmim w=8.79u l=8.79u
XMsw3 x3 b3 y3 vss sg13_lv_nmos w=52u l=0.13u ng=16 as=10.855p ad=9.88p ps=65.18u pd=58.08u
XRx3 x3 z3 vss rppd w=0.5u l=96u
XRy3 y3 z3 vss rppd w=0.5u l=96u
XMdn3 z3 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMup3 z3 b3 vbank vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch band bit 4
XCb4_p outp x4 cap_cmim w=12.36u l=12.36u
XCb4_n outn y4 cap_cmim w=12.36u l=12.36u
XMsw4 x4 b4 y4 vss sg13_lv_nmos w=103u l=0.13u ng=32 as=20.5356p ad=19.57p ps=122.1975u pd=115.16u
XRx4 x4 z4 vss rppd w=0.5u l=96u
XRy4 y4 z4 vss rppd w=0.5u l=96u
XMdn4 z4 b4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMup4 z4 b4 vbank vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vco
