* PLL bias generator
.subckt bias en ivco icpp icpi iout vcm vvar vmid vlo vhi vdd vss

* invert the enable
Xinv_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic only
Xinv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic only

* run the beta multiplier, 10 uA a branch
Xcore_pa pa_drain vpg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ gm/ID 10, long for matching
Xcore_pa_casc vng vpc pa_drain vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ gm/ID 17, holds core_pa off the supply
Xcore_pb pb_drain vpg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ matches core_pa
Xcore_pb_casc vpg vpc pb_drain vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ diode taken below the cascode
Xcore_n1 vng vng vss vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ gm/ID 15, two 5u/2u unit fingers
Xcore_n2_casc vpg vnc n2_drain vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ gm/ID 21, holds core_n2 off the supply
Xcore_n2 n2_drain vng ns vss sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ K = 4, eight unit fingers
Xcore_rs ns vss vss rppd w=1u l=26u $ 6.8 kohm for 10 uA

* bias the cascodes
Xnc_feed vnc vpg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2.5 uA, a quarter of core_pb
Xnc_diode vnc vnc nc_mid vss sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ cascode density
Xnc_diode_low nc_mid nc_mid vss vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ core_n1 density, so cascoded drains sit at vng
* Feed the PMOS cascode bias from the switched rail, not from the core. Fed from the core it would
* leave both PMOS cascodes off in the zero state, and the kick could not start the core.
Xpc_diode vpc vpc rail vdd sg13_lv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong inversion, leaves 0.25 V on core_pa
Xpc_feed vpc vss vss rhigh w=0.5u l=67.5u $ 200 kohm, 2.4 uA

* start the core
* start_pull conducts whenever the block is enabled, so it is made long to hold its current near
* 0.8 uA. Once the core runs, core_sense sinks several times that and holds start near 0 V.
Xstart_pull start enb vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low current
Xcore_sense start vng vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one core finger
Xstart_kick vpg start vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls vpg down until vng rises
Xstart_off start enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the kick off when disabled

* stop the core
Xoff_pg vpg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
Xoff_ng vng enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch

* sink ivco and iout
* The cascodes saturate only with 0.45 V or more at ivco and iout. Below that the sinks still work,
* but lose their supply rejection.
Xout_vco vco_drain vng vss vss sg13_lv_nmos w=45u l=2u ng=9 as=9.3p ad=9.3p ps=53.72u pd=53.72u $ core density, 45 uA, the core's share of ivco
Xout_vco_casc ivco vnc vco_drain vss sg13_lv_nmos w=45u l=0.5u ng=9 as=9.3p ad=9.3p ps=53.72u pd=53.72u $ matching cascode
Xout_div div_drain vng vss vss sg13_lv_nmos w=50u l=2u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u $ five core fingers, 50 uA
Xout_div_casc iout vnc div_drain vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u $ five core cascodes

* divide the supply into 24 units
Xladder_sw rail enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ drops 0.1% of vdd
Xladder1 tap1 vss vss rhigh w=0.5u l=4u $ 13.3 kohm unit
Xladder2 tap2 tap1 vss rhigh w=0.5u l=4u
Xladder3 tap3 tap2 vss rhigh w=0.5u l=4u
Xladder4 tap4 tap3 vss rhigh w=0.5u l=4u
Xladder5 tap5 tap4 vss rhigh w=0.5u l=4u
Xladder6 vquarter tap5 vss rhigh w=0.5u l=4u
Xladder7 vlo vquarter vss rhigh w=0.5u l=4u
Xladder8 tap8 vlo vss rhigh w=0.5u l=4u
Xladder9 tap9 tap8 vss rhigh w=0.5u l=4u
Xladder10 tap10 tap9 vss rhigh w=0.5u l=4u
Xladder11 tap11 tap10 vss rhigh w=0.5u l=4u
Xladder12 vmid tap11 vss rhigh w=0.5u l=4u
Xladder13 tap13 vmid vss rhigh w=0.5u l=4u
Xladder14 tap14 tap13 vss rhigh w=0.5u l=4u
Xladder15 tap15 tap14 vss rhigh w=0.5u l=4u
Xladder16 tap16 tap15 vss rhigh w=0.5u l=4u
Xladder17 vhi tap16 vss rhigh w=0.5u l=4u
Xladder18 tap18 vhi vss rhigh w=0.5u l=4u
Xladder19 tap19 tap18 vss rhigh w=0.5u l=4u
Xladder20 tap20 tap19 vss rhigh w=0.5u l=4u
Xladder21 tap21 tap20 vss rhigh w=0.5u l=4u
Xladder22 tap22 tap21 vss rhigh w=0.5u l=4u
Xladder23 tap23 tap22 vss rhigh w=0.5u l=4u
Xladder24 rail tap23 vss rhigh w=0.5u l=4u

* bias the varactors, vvar = 0.70 vdd at 27 C
* The rhigh leg falls 2300 ppm/K against the rppd leg, so vvar falls about 0.6 mV/K. That and the
* ivco mix hold the oscillator within a few MHz from -40 to 125 C at fixed band and vint.
Xvar_top rail vvar vss rppd w=0.5u l=116.5u $ 60 kohm, 6 uA through the pair
Xvar_bottom vvar vss vss rhigh w=0.5u l=42.6u $ 126 kohm, 38 kohm behind vvar
* Filter the divider's thermal noise, which reaches both varactor pairs at about 300 MHz/V. With the
* oscillator's 12 pF on vvar it sets about -117 dBc/Hz at 1 MHz, and vvar settles to 0.1 mV in 5.3 to 7.7 us,
* inside the 8 us of the BIAS state.
Xvar_decouple vvar vss cap_cmim w=52u l=52u $ 4.1 pF

* force vdd/4 across the ivco Rref
* Take 55 uA of ivco from this flat V/R loop and only 45 uA from the core. The core's current rises
* 1.9 times from -40 to 125 C, and the tank's amplitude and frequency follow it (110 MHz down).
Xivco_tail ivco_t vpg vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 5 uA, as icpp_tail
Xivco_sense ivco_d ivco_x ivco_t vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as icpp_sense
Xivco_ref ivco_o vquarter ivco_t vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches ivco_sense
Xivco_load ivco_d ivco_d vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gm/ID 10
Xivco_load_out ivco_o ivco_d vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches ivco_load
Xivco_gain ivco_g ivco_o vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the load at twice its current
Xivco_source ivco_g vpg vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 5 uA
Xivco_follow ivco ivco_g ivco_x vss sg13_lv_nmos w=44u l=1u ng=2 as=14.96p ad=8.36p ps=89.36u pd=44.76u $ 55 uA at gm/ID 17, saturated with 0.2 V at the slow corner
Xivco_rref ivco_x vss vss rppd w=1u l=20.82u $ 5.45 kohm for 55 uA
Xivco_comp ivco_g ivco_o cap_cmim w=14u l=14u $ as icpp_comp, under 1% overshoot on a 2 uA step
Xivco_off ivco_g enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch

* force vdd/4 across the icpp Rref
* Give CPP 1.75 times the 25 uA of icpi, so that the loop can run with a lower Rp (see the loop filter).
* Beyond that CPP's top code compresses at slow, 2.3% short of its bits' sum at twice the current.
Xicpp_tail icpp_t vpg vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 5 uA, half a core_pb
Xicpp_sense icpp_d icpp_x icpp_t vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for gain and offset
Xicpp_ref icpp_o vquarter icpp_t vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches icpp_sense
Xicpp_load icpp_d icpp_d vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gm/ID 10
Xicpp_load_out icpp_o icpp_d vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches icpp_load
Xicpp_gain icpp_g icpp_o vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the load at twice its current, no offset
Xicpp_source icpp_g vpg vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 5 uA
Xicpp_follow icpp icpp_g icpp_x vss sg13_lv_nmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u $ 44 uA at gm/ID 17
Xicpp_rref icpp_x vss vss rppd w=1u l=26.38u $ 6.8 kohm, the same rppd as Rp
Xicpp_comp icpp_g icpp_o cap_cmim w=14u l=14u $ 0.29 pF, 65 degrees
Xicpp_off icpp_g enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch

* force vdd/4 across the icpi Rref
Xicpi_tail icpi_t vpg vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 5 uA, half a core_pb
Xicpi_sense icpi_d icpi_x icpi_t vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for gain and offset
Xicpi_ref icpi_o vquarter icpi_t vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches icpi_sense
Xicpi_load icpi_d icpi_d vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gm/ID 10
Xicpi_load_out icpi_o icpi_d vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches icpi_load
Xicpi_gain icpi_g icpi_o vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the load at twice its current, no offset
Xicpi_source icpi_g vpg vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 5 uA
Xicpi_follow icpi icpi_g icpi_x vss sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 25 uA at gm/ID 17
Xicpi_rref icpi_x vss vss rppd w=1u l=46.16u $ 11.9 kohm, the same rppd as Rp
Xicpi_comp icpi_g icpi_o cap_cmim w=14u l=14u $ 0.29 pF, 65 degrees
Xicpi_off icpi_g enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch

* buffer vcm
Xcm_tail cm_t vng vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 uA, core density
Xcm_sense cm_d vcm cm_t vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion, keeps cm_t above 0.25 V
Xcm_ref cm_o vmid cm_t vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches cm_sense
Xcm_load cm_d cm_d vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 uA
Xcm_load_out cm_o cm_d vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches cm_load
Xcm_out vcm cm_o vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 20 loads, 45 uA
Xcm_sink vcm vng vss vss sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ eight core fingers, the sinking limit
Xcm_comp vcm cm_o cap_cmim w=23u l=23u $ 0.79 pF, 55 degrees
Xcm_decouple vcm vss cap_cmim w=52u l=52u $ 4.1 pF for the pump's return pulses
Xcm_off cm_o en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
Xcm_low vcm enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch

.ends bias
