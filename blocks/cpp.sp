* Proportional charge pump
.subckt cpp up upb dn dnb en iref icp0 icp1 icp2 icp3 out vdd vss

* reference diode
XPref iref iref vdd vdd sg13_lv_pmos w=25u l=1u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u $ 25 fingers of 1 uA, gm/ID about 11 at 1 uA/um

* code and enable inverters
Xcode0 icpb0 icp0 vdd vss sg13g2_inv_1
Xcode1 icpb1 icp1 vdd vss sg13g2_inv_1
Xcode2 icpb2 icp2 vdd vss sg13g2_inv_1
Xcode3 icpb3 icp3 vdd vss sg13g2_inv_1
Xenb enb en vdd vss sg13g2_inv_1

* source legs, 1 uA a finger
XPbase source iref vdd vdd sg13_lv_pmos w=60u l=1u ng=60 as=11.7p ad=11.4p ps=85.4u pd=82.8u $ 60 uA; long L for output resistance, shared drains keep the source node small
XPbit0 source pgate0 vdd vdd sg13_lv_pmos w=6u l=1u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u $ 6 uA
XPbit1 source pgate1 vdd vdd sg13_lv_pmos w=12u l=1u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u $ 12 uA
XPbit2 source pgate2 vdd vdd sg13_lv_pmos w=24u l=1u ng=24 as=4.86p ad=4.56p ps=35.72u pd=33.12u $ 24 uA
XPbit3 source pgate3 vdd vdd sg13_lv_pmos w=48u l=1u ng=48 as=9.42p ad=9.12p ps=68.84u pd=66.24u $ 48 uA

* source leg gate select
XPsel0n iref icp0 pgate0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPsel0p iref icpb0 pgate0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPoff0 pgate0 icp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPsel1n iref icp1 pgate1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPsel1p iref icpb1 pgate1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPoff1 pgate1 icp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPsel2n iref icp2 pgate2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPsel2p iref icpb2 pgate2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPoff2 pgate2 icp2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPsel3n iref icp3 pgate3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPsel3p iref icpb3 pgate3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPoff3 pgate3 icp3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sink legs, 1 uA a finger
XNbase sink nbias vss vss sg13_lv_nmos w=30u l=2u ng=60 as=5.85p ad=5.7p ps=54.4u pd=52.8u $ 60 uA at 2 uA/um, gm/ID about 11
XNbit0 sink ngate0 vss vss sg13_lv_nmos w=3u l=2u ng=6 as=0.72p ad=0.57p ps=6.88u pd=5.28u $ 6 uA
XNbit1 sink ngate1 vss vss sg13_lv_nmos w=6u l=2u ng=12 as=1.29p ad=1.14p ps=12.16u pd=10.56u $ 12 uA
XNbit2 sink ngate2 vss vss sg13_lv_nmos w=12u l=2u ng=24 as=2.43p ad=2.28p ps=22.72u pd=21.12u $ 24 uA
XNbit3 sink ngate3 vss vss sg13_lv_nmos w=24u l=2u ng=48 as=4.71p ad=4.56p ps=43.84u pd=42.24u $ 48 uA

* sink leg gate select
XNsel0n nbias icp0 ngate0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNsel0p nbias icpb0 ngate0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNoff0 ngate0 icpb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNsel1n nbias icp1 ngate1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNsel1p nbias icpb1 ngate1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNoff1 ngate1 icpb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNsel2n nbias icp2 ngate2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNsel2p nbias icpb2 ngate2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNoff2 ngate2 icpb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNsel3n nbias icp3 ngate3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNsel3p nbias icpb3 ngate3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNoff3 ngate3 icpb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch drivers
* Each switch pair makes before it breaks: the gate that turns a switch on moves fast and the gate
* that turns the other one off moves slowly. UP then runs from the fall of upb to the fall of up
* and DN from the fall of dnb to the fall of dn, through identical gates, like the integral pump.
* en low holds both output switches off through the NANDs.
XDup1 up_gate up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak pull-up, slow turn-off of the PMOS switch
XDup2 up_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ enable input
XDup3 up_gate up up_stack vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ strong pull-down, fast turn-on
XDup4 up_stack en vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ enable input
XDud1 updump_gate upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XDup1
XDud2 updump_gate vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ held off, matches XDup2
XDud3 updump_gate upb updump_stack vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ as XDup3
XDud4 updump_stack vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ held on, matches XDup4
XDdn1 dn_nand dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same input load as the up side
XDdn2 dn_nand en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ enable input
XDdn3 dn_nand dn dn_stack vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ same input load as the up side
XDdn4 dn_stack en vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ enable input
XDdd1 dndump_nand dnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XDdn1
XDdd2 dndump_nand vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ held off, matches XDdn2
XDdd3 dndump_nand dnb dndump_stack vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ as XDdn3
XDdd4 dndump_stack vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ held on, matches XDdn4
XDdn5 dn_gate dn_nand vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ strong pull-up, fast turn-on of the NMOS switch
XDdn6 dn_gate dn_nand vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ weak pull-down, slow turn-off
XDdd5 dndump_gate dndump_nand vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ as XDdn5
XDdd6 dndump_gate dndump_nand vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as XDdn6

* steering switches
XSup out up_gate source vdd sg13_lv_pmos w=5u l=0.13u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u $ 107 mV at 147 uA with out at vcm + 0.3 V (slow), leaving 0.16 V to the source legs
XSupdump dump updump_gate source vdd sg13_lv_pmos w=5u l=0.13u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u $ matches XSup
XSdn out dn_gate sink vss sg13_lv_nmos w=5u l=0.13u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u $ 57 mV at vcm - 0.3 V (slow); sized like XSup so both pairs inject alike
XSdndump dump dndump_gate sink vss sg13_lv_nmos w=5u l=0.13u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u $ matches XSdn
XPpark dump en source vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeps the source current on dump while en is low
XNpark dump enb sink vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeps the sink current on dump while en is low
XCdump dump vss cap_cmim w=18u l=18u $ 0.49 pF holds dump through one-sided pulses and sets the buffer's dominant pole

* replica branch
* A tenth of the code 7 legs at the same current per finger. The amplifier below sets nbias so
* that the replica sink matches the replica source with its midpoint at the dump voltage, which
* corrects the poor output resistance of the sink legs over the output range.
XPrep replica_source iref vdd vdd sg13_lv_pmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ 10 uA
XSprep replica vss replica_source vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one finger of XSup
XSnrep replica vdd replica_sink vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one finger of XSdn
XNrep replica_sink nbias vss vss sg13_lv_nmos w=5u l=2u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u $ 10 uA

* fixed tail bias
XPtail tailbias iref vdd vdd sg13_lv_pmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u $ 5 uA
XNtail tailbias tailbias vss vss sg13_lv_nmos w=2.5u l=2u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u $ 1 uA a finger

* dump buffer input pairs
* Complementary pairs cover out from vcm - 0.35 V to vcm + 0.35 V at 1.14 V supply.
XBtn buf_ntail tailbias vss vss sg13_lv_nmos w=5u l=2u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u $ 10 uA
XBn1 buf_p1 out buf_ntail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion, gm/ID about 20; small gate load on out
XBn2 buf_p2 dump buf_ntail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XBn1
XBtp buf_ptail iref vdd vdd sg13_lv_pmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ 10 uA
XBp1 buf_n1 out buf_ptail vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion, gm/ID about 17
XBp2 buf_n2 dump buf_ptail vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XBp1

* dump buffer mirrors
* Every pair drain sits on its own diode, so both halves of a pair see the same drain voltage.
XBpd1 buf_p1 buf_p1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBpm1 dump buf_p1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBpd2 buf_p2 buf_p2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBpm2 buf_n3 buf_p2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBnd3 buf_n3 buf_n3 vss vss sg13_lv_nmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBnm3 dump buf_n3 vss vss sg13_lv_nmos w=0.96u l=2u ng=1 m=4 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u $ 4% narrow for its higher drain voltage at vcm
XBnd1 buf_n1 buf_n1 vss vss sg13_lv_nmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBnm1 dump buf_n1 vss vss sg13_lv_nmos w=0.96u l=2u ng=1 m=4 as=0.3264p ad=0.3264p ps=2.6u pd=2.6u $ 4% narrow, as XBnm3
XBnd2 buf_n2 buf_n2 vss vss sg13_lv_nmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBnm2 buf_p3 buf_n2 vss vss sg13_lv_nmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBpd3 buf_p3 buf_p3 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBpm3 dump buf_p3 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* low-pass the dump node for the replica amplifier
* Unfiltered, the replica loop answers every vprop step and rings with the loop filter at about
* 12 MHz. The 0.8 MHz corner (200 kohm, 1 pF) stops that, and taking it from dump keeps it off vprop.
XRflt dump dump_filtered vss rppd w=0.5u l=389u b=0
XCflt dump_filtered vss cap_cmim w=25.8u l=25.8u

* replica amplifier, n-input half
XAtn amp_ntail tailbias vss vss sg13_lv_nmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ 2 uA
XAn1 amp_p1 dump_filtered amp_ntail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAn2 amp_p2 replica amp_ntail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XApd1 amp_p1 amp_p1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XApm1 amp_sum amp_p1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XApd2 amp_p2 amp_p2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XApm2 nbias amp_p2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* replica amplifier, p-input half
XAtp amp_ptail iref vdd vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 4 uA
XAp1 nbias dump_filtered amp_ptail vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAp2 amp_sum replica amp_ptail vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAnd amp_sum amp_sum vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAnm nbias amp_sum vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* compensate the replica loop
* Miller capacitance across the replica sink with a 20 kohm zero resistor: 70 degrees or more of
* phase margin at 6 to 20 MHz crossover over the corners and the output range.
XCrep nbias replica_comp cap_cmim w=18u l=18u
XRrep replica_comp replica vss rppd w=0.5u l=38.7u b=0

* sink bias diode and its fixed share
XPbias nbias iref vdd vdd sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 2 uA
XNbias nbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ 1 uA a finger like the sink legs
.ends cpp
