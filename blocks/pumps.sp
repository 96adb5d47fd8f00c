* Charge pumps

* proportional pump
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

* integral pump
.subckt cpi up upb dn dnb en iref icp0 icp1 icp2 icp3 hold pre0 pre1 vmid vlo vhi out vdd vss

* reference and code DAC
Xmpref iref iref vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 25 uA at 0.2 uA/um, weak inversion
Xmpbase nref iref vdd vdd sg13_lv_pmos w=104.22u l=2u ng=18 as=21.5388p ad=19.8018p ps=123.24u pd=111.06u $ the 0.6 part of Ii/10
Xmpbit0 bit0 iref vdd vdd sg13_lv_pmos w=11.58u l=2u ng=2 as=3.9372p ad=2.2002p ps=24.52u pd=12.34u $ 1 LSB of 2.7 uA, DAC fingers
Xmnbit0 nref icp0 bit0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ under 5 mV at 22 uA
Xmpbit1 bit1 iref vdd vdd sg13_lv_pmos w=23.16u l=2u ng=4 as=6.1374p ad=4.4004p ps=36.86u pd=24.68u $ 2 LSB of 2.7 uA, DAC fingers
Xmnbit1 nref icp1 bit1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ under 5 mV at 22 uA
Xmpbit2 bit2 iref vdd vdd sg13_lv_pmos w=46.32u l=2u ng=8 as=10.5378p ad=8.8008p ps=61.54u pd=49.36u $ 4 LSB of 2.7 uA, DAC fingers
Xmnbit2 nref icp2 bit2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ under 5 mV at 22 uA
Xmpbit3 bit3 iref vdd vdd sg13_lv_pmos w=92.64u l=2u ng=16 as=19.3386p ad=17.6016p ps=110.9u pd=98.72u $ 8 LSB of 2.7 uA, DAC fingers
Xmnbit3 nref icp3 bit3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ under 5 mV at 22 uA
Xmnref nref nref vss vss sg13_lv_nmos w=60u l=3u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u $ one tenth of mnsink, same fingers

* sink and source
Xmnsink cn nref vss vss sg13_lv_nmos w=600u l=3u ng=40 as=118.5p ad=114p ps=645.8u pd=615.2u $ Ii at 2.3 uA/sq, L=3u holds its mismatch share near 0.4%
Xmpsrc cp vbp vdd vdd sg13_lv_pmos w=960u l=1.5u ng=80 as=186p ad=182.4p ps=1015u pd=990.4u $ Ii at 0.7 uA/sq, Vsd 0.23 V left at 0.85 V, slow

* steering switches
Xmpup pump pgup cp vdd sg13_lv_pmos w=48u l=0.13u ng=10 as=10.56p ad=9.12p ps=62u pd=51.8u $ 60 mV at 0.6 mA with out at 0.85 V, slow
Xmpdump dump pgdump cp vdd sg13_lv_pmos w=48u l=0.13u ng=10 as=10.56p ad=9.12p ps=62u pd=51.8u $ matches mpup
Xmndn pump ngdn cn vss sg13_lv_nmos w=48u l=0.13u ng=10 as=10.56p ad=9.12p ps=62u pd=51.8u $ same gate load as mpup
Xmndump dump ngdump cn vss sg13_lv_nmos w=48u l=0.13u ng=10 as=10.56p ad=9.12p ps=62u pd=51.8u $ matches mndn
Xmpoff dump act cp vdd sg13_lv_pmos w=28.8u l=0.13u ng=6 as=6.912p ad=5.472p ps=41.28u pd=31.08u $ takes Ii to dump while act is low
Xmnoff dump actb cn vss sg13_lv_nmos w=28.8u l=0.13u ng=6 as=6.912p ad=5.472p ps=41.28u pd=31.08u $ takes Ii to dump while act is low
Xcdump dump vss cap_cmim w=51.6398u l=51.6398u $ holds dump through UP-only and DN-only pulses

* replica branch
Xmprep cpr vbp vdd vdd sg13_lv_pmos w=96u l=1.5u ng=8 as=21.84p ad=18.24p ps=123.64u pd=99.04u $ one tenth of mpsrc
Xmprsw rep vss cpr vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ one tenth of mpup
Xmnrsw rep vdd cnr vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ one tenth of mndn
Xmnrep cnr nref vss vss sg13_lv_nmos w=60u l=3u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u $ one tenth of mnsink
Xcmiller vbp rep cap_cmim w=44.7214u l=44.7214u $ splits the poles at vbp and rep

* hold T-switch and pump park
Xmnts1 middle free pump vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ pump-side switch, 0.1 kohm with mpts1
Xmpts1 middle freeb pump middle sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ passes the top of the range
* Tie the out-side PMOS body to middle. Its junctions to out then sit at zero bias in hold,
* because a PMOS junction reverse biased from an n-well at vdd leaks about 0.1 nA/um at 125 C.
Xmnts2 out hmodeb middle vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ narrow, its junction leaks to vss in hold
Xmpts2 out hmode middle middle sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ passes the preset current near 0.85 V
Xmnpark pump freeb dump vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the idle pump node at dump
Xmppark pump free dump vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ carries leakage only

* amplifier bias
Xmpnb vnb iref vdd vdd sg13_lv_pmos w=48u l=2u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ 9.38 uA
Xmnnb vnb vnb vss vss sg13_lv_nmos w=10u l=1u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ tail reference, 2.5 um fingers as in the tails
Xmpcn vcn iref vdd vdd sg13_lv_pmos w=48u l=2u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ 9.38 uA
Xmncn vcn vcn rcn vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ NMOS cascode density
Xrcn rcn vss vss rppd w=0.5u l=34.62u b=0 ps=0.18u $ 0.17 V across the folded mirror
Xmncp vcp vnb vss vss sg13_lv_nmos w=10u l=1u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ 9.38 uA
Xmpcp vcp vcp rcp vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ PMOS cascode density
Xrcp vdd rcp vss rppd w=0.5u l=26.92u b=0 ps=0.18u $ 0.13 V across the top sources

* dump buffer
* Give the dump buffer a second stage. In lock it carries the UP/DN mismatch current, and a single
* stage would need several mV of input to deliver it, which the steering nodes turn into charge.
Xmndbtail dbt vnb vss vss sg13_lv_nmos w=10u l=1u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ 9.38 uA tail
Xmndbin1 dbf1 dump dbt vss sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u $ 160 um2, 0.3 mV share of offset
Xmndbin2 dbf2 middle dbt vss sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u $ matches mndbin1
Xmpdbtop1 dbf1 iref vdd vdd sg13_lv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ 12.5 uA, above the tail so the folds never starve
Xmpdbtop2 dbf2 iref vdd vdd sg13_lv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ matches mpdbtop1
Xmpdbcas1 dbo1 vcp dbf1 vdd sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ 7.81 uA at the vcp density
Xmpdbcas2 dbo vcp dbf2 vdd sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ matches mpdbcas1
Xmndbcas1 dbo1 vcn dbb1 vss sg13_lv_nmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u $ 7.81 uA at the vcn density
Xmndbcas2 dbo vcn dbb2 vss sg13_lv_nmos w=15u l=1u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u $ matches mndbcas1
Xmndbbot1 dbb1 dbo1 vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ about 10 uA/sq, so its Vgs leaves the cascode in saturation
Xmndbbot2 dbb2 dbo1 vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matches mndbbot1
Xmpdbout dump dbo vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ sources the DN current through UP-only pulses
Xmndbload dump vnb vss vss sg13_lv_nmos w=52.5u l=1u ng=21 as=10.35p ad=10.35p ps=63.28u pd=63.28u $ 49.2188 uA, above any mismatch current
Xrdbz dump dbz vss rppd w=0.5u l=3.85u b=0 ps=0.18u $ moves the Miller zero into the left half plane
Xcdbc dbz dbo cap_cmim w=51.6398u l=51.6398u $ Miller cap, 4 MHz unity gain with gm 0.1 mS

* replica amplifier
Xmnratail rat vnb vss vss sg13_lv_nmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ 4.69 uA tail
Xmnrain1 raf1 rep rat vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ gm 50 uS, a 3 MHz loop with cmiller
Xmnrain2 raf2 middle rat vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches mnrain1
Xmpratop1 raf1 iref vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 6.25 uA, above the tail so the folds never starve
Xmpratop2 raf2 iref vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ matches mpratop1
Xmpracas1 rao1 vcp raf1 vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 3.91 uA at the vcp density
Xmpracas2 vbp vcp raf2 vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ matches mpracas1
Xmnracas1 rao1 vcn rab1 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 3.91 uA at the vcn density
Xmnracas2 vbp vcn rab2 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matches mnracas1
Xmnrabot1 rab1 rao1 vss vss sg13_lv_nmos w=1.6u l=4u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ about 10 uA/sq, so its Vgs leaves the cascode in saturation
Xmnrabot2 rab2 rao1 vss vss sg13_lv_nmos w=1.6u l=4u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ matches mnrabot1

* hold buffer
Xmnhbtail hbte vnb vss vss sg13_lv_nmos w=20u l=1u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u $ 18.8 uA tail
Xmnhben hbt hmode hbte vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ enable, a few mV of drop
Xmphben1 hbs1 hmodeb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ enable, a few mV of drop
Xmphben2 hbs2 hmodeb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matches mphben1
Xmnhbpark hbo1 hmodeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the mirror off
Xmnhbin1 hbf1 out hbt vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 80 um2 for 0.6 mV, gate leakage 4 pA
Xmnhbin2 hbf2 middle hbt vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ matches mnhbin1
Xmphbtop1 hbf1 iref hbs1 vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 25 uA, above the tail so the folds never starve
Xmphbtop2 hbf2 iref hbs2 vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ matches mphbtop1
Xmnhbvcp hbvcp hmode vcp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode gate switch
Xmphbvcp hbvcp hmodeb vcp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode gate switch
Xmphbvcpoff hbvcp hmode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks the gate at vdd
Xmnhbvcn hbvcn hmode vcn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode gate switch
Xmphbvcn hbvcn hmodeb vcn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode gate switch
Xmnhbvcnoff hbvcn hmodeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks the gate at vss
Xmphbcas1 hbo1 hbvcp hbf1 vdd sg13_lv_pmos w=70u l=1u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u $ 15.6 uA at the vcp density
Xmphbcas2 middle hbvcp hbf2 vdd sg13_lv_pmos w=70u l=1u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u $ matches mphbcas1
Xmnhbcas1 hbo1 hbvcn hbb1 vss sg13_lv_nmos w=35u l=1u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u $ 15.6 uA at the vcn density
Xmnhbcas2 middle hbvcn hbb2 vss sg13_lv_nmos w=35u l=1u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u $ matches mnhbcas1
Xmnhbbot1 hbb1 hbo1 vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ about 10 uA/sq, so its Vgs leaves the cascode in saturation
Xmnhbbot2 hbb2 hbo1 vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ matches mnhbbot1

* preset driver
* Keep the driver's bias lines alive and switch its currents in series, because charging the
* large gates at every enable would take longer than the preset window.
Xmppdref vnbp iref vdd vdd sg13_lv_pmos w=240u l=2u ng=30 as=48p ad=45.6p ps=268u pd=251.4u $ 47 uA, recovers from switching kicks in 10 ns
Xmnnbp vnbp vnbp vss vss sg13_lv_nmos w=50u l=1u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u $ tail reference
Xmnpbp vpbp vnb vss vss sg13_lv_nmos w=50u l=1u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u $ 47 uA into the top reference
Xmppbp vpbp vpbp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=10 as=14.08p ad=12.16p ps=81.2u pd=67.8u $ top reference
Xmpcnp vcnp iref vdd vdd sg13_lv_pmos w=48u l=2u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ 9.38 uA
Xmncnp vcnp vcnp rcnp vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ driver NMOS cascode density
Xrcnp rcnp vss vss rppd w=0.5u l=34.62u b=0 ps=0.18u $ 0.17 V across the driver mirror
Xmncpp vcpp vnb vss vss sg13_lv_nmos w=10u l=1u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ 9.38 uA
Xmpcpp vcpp vcpp rcpp vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ driver PMOS cascode density
Xrcpp vdd rcpp vss rppd w=0.5u l=26.92u b=0 ps=0.18u $ 0.13 V across the driver top sources
Xmnpdtail pdte vnbp vss vss sg13_lv_nmos w=800u l=1u ng=320 as=152.75p ad=152p ps=927.2u pd=921.6u $ 750 uA tail
Xmnpden pdt pre_any pdte vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u $ enable, a few mV of drop
Xmppden1 pds1 pre_none vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64 as=62.3p ad=60.8p ps=354.92u pd=344.32u $ enable, a few mV of drop
Xmppden2 pds2 pre_none vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64 as=62.3p ad=60.8p ps=354.92u pd=344.32u $ matches mppden1
Xmnpdpark pdo1 pre_none vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the mirror off
Xmnpdin1 pdf1 plev pdt vss sg13_lv_nmos w=152u l=0.3u ng=19 as=30.08p ad=30.08p ps=167.52u pd=167.52u $ gm 4 mS, 12 ns on 50 pF
Xmnpdin2 pdf2 middle pdt vss sg13_lv_nmos w=152u l=0.3u ng=19 as=30.08p ad=30.08p ps=167.52u pd=167.52u $ matches mnpdin1
Xmppdtop1 pdf1 vpbp pds1 vdd sg13_lv_pmos w=1312u l=0.5u ng=205 as=250.24p ad=250.24p ps=1396.6u pd=1396.6u $ 961 uA, above the tail so the folds never starve
Xmppdtop2 pdf2 vpbp pds2 vdd sg13_lv_pmos w=1312u l=0.5u ng=205 as=250.24p ad=250.24p ps=1396.6u pd=1396.6u $ matches mppdtop1
Xmppdcas1 pdo1 vcpp pdf1 vdd sg13_lv_pmos w=2500u l=1u ng=250 as=478p ad=475p ps=2615.6u pd=2595u $ 586 uA at the vcpp density
Xmppdcas2 pdout vcpp pdf2 vdd sg13_lv_pmos w=2500u l=1u ng=250 as=478p ad=475p ps=2615.6u pd=2595u $ matches mppdcas1
Xmnpdcas1 pdo1 vcnp pdb1 vss sg13_lv_nmos w=1250u l=1u ng=250 as=239p ad=237.5p ps=1355.6u pd=1345u $ 586 uA at the vcnp density
Xmnpdcas2 pdout vcnp pdb2 vss sg13_lv_nmos w=1250u l=1u ng=250 as=239p ad=237.5p ps=1355.6u pd=1345u $ matches mnpdcas1
Xmnpdbot1 pdb1 pdo1 vss vss sg13_lv_nmos w=150u l=1u ng=30 as=30p ad=28.5p ps=172u pd=161.4u $ about 10 uA/sq, so its Vgs leaves the cascode in saturation
Xmnpdbot2 pdb2 pdo1 vss vss sg13_lv_nmos w=150u l=1u ng=30 as=30p ad=28.5p ps=172u pd=161.4u $ matches mnpdbot1
Xmnsello plev sello vlo vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ladder tap select
Xmpsello plev sellob vlo vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives only a gate
Xmnselmid plev selmid vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ also selected while idle
Xmpselmid plev selmidb vmid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives only a gate
Xmnselhi plev selhi vhi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ladder tap select
Xmpselhi plev selhib vhi vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives only a gate
* Park the idle driver output at dump, which tracks middle, so that the open switch
* below sees no voltage and the driver's large devices leak into dump, not into Ci.
Xmnpdsw middle pre_any pdout vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ 0.5 mA while presetting
Xmppdsw middle pre_none pdout middle sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ body at middle like mpts2
Xmnpdidle pdout pre_none dump vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ carries leakage only
Xmppdidle pdout pre_any dump vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ carries leakage only

* mode decode
Xipre0 pre0b pre0 vdd vss sg13g2_inv_1
Xipre1 pre1b pre1 vdd vss sg13g2_inv_1
Xihold holdb hold vdd vss sg13g2_inv_1
Xgany pre_any pre0b pre1b vdd vss sg13g2_nand2_1
Xinone pre_none pre_any vdd vss sg13g2_inv_1
Xgfree free pre_any hold vdd vss sg13g2_nor2_1
Xifree freeb free vdd vss sg13g2_inv_1
Xgact actb en free vdd vss sg13g2_nand2_1
Xiact act actb vdd vss sg13g2_inv_1
Xghm hmode pre_any holdb vdd vss sg13g2_nor2_1
Xihm hmodeb hmode vdd vss sg13g2_inv_1
Ximid selmid pre1 vdd vss sg13g2_inv_1
Ximidb selmidb selmid vdd vss sg13g2_inv_1
Xglo sello pre1b pre0 vdd vss sg13g2_nor2_1
Xilo sellob sello vdd vss sg13g2_inv_1
Xghi selhi pre0b pre1b vdd vss sg13g2_nor2_1
Xihi selhib selhi vdd vss sg13g2_inv_1

* switch drivers
* Drive each pair through identical paths from a PFD output and its complement, inverting for
* the PMOS pair and non-inverting for the NMOS pair, so that both pumps start on the falling edge
* of upb or dnb and stop on the falling edge of up or dn. Skew between a PFD output and its
* complement still moves the static phase error by 0.6 ps per ps at tt and 1 ps per ps at fast,
* so the PFD must hold it to a few ps.
Xmpgupa pgup up vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ same input load on up, upb, dn and dnb
Xmpgupb pgup act vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ static act input
Xmngupa pgup up gupn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ edge rate tuned for the lowest UP/DN charge
Xmngupb gupn act vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ static act input
Xmpgupba pgdump upb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ matches gup
Xmpgupbb pgdump act vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ static act input
Xmngupba pgdump upb gupbn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ edge rate tuned for the lowest UP/DN charge
Xmngupbb gupbn act vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ static act input
Xmpgdna ndn dn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ matches gup
Xmpgdnb ndn act vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ static act input
Xmngdna ndn dn gdnn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ edge rate tuned for the lowest UP/DN charge
Xmngdnb gdnn act vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ static act input
Xmpgdn2 ngdn ndn vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=3 as=2.304p ad=2.304p ps=14.24u pd=14.24u $ drives a 48 um NMOS switch
Xmngdn2 ngdn ndn vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u $ edge rate tuned with the NAND
Xmpgdnba ndnb dnb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ matches gup
Xmpgdnbb ndnb act vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ static act input
Xmngdnba ndnb dnb gdnbn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ edge rate tuned for the lowest UP/DN charge
Xmngdnbb gdnbn act vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ static act input
Xmpgdnb2 ngdump ndnb vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=3 as=2.304p ad=2.304p ps=14.24u pd=14.24u $ drives a 48 um NMOS switch
Xmngdnb2 ngdump ndnb vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u $ edge rate tuned with the NAND

.ends cpi

* both pumps, drawn as one cell
.subckt pumps up upb dn dnb en icp0 icp1 icp2 icp3 hold pre0 pre1 vmid vlo vhi irefp irefi vprop vint vdd vss
Xcpp up upb dn dnb en irefp icp0 icp1 icp2 icp3 vprop vdd vss cpp
Xcpi up upb dn dnb en irefi icp0 icp1 icp2 icp3 hold pre0 pre1 vmid vlo vhi vint vdd vss cpi
.ends pumps
