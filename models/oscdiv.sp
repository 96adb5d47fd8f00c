* Behavioural oscillator and feedback divider
* The oscillator's frequency is a fit of the transistor oscillator at one corner, and the divider is an
* XSPICE oscillator at that frequency over ratio. The settling run alone uses it.
.subckt oscdiv vint vprop vvar mark vss ratio=25 f0=5e9 vi0=0.6 vp0=0.6
+ ki1=160e6 ki2=0 kp1=150e6 kp2=0 duty=0.07 phase=0 rise=150p high=1.2

* load the tuning ports with the oscillator's varactors
* Each side's coupling capacitor goes to vss, where the tank coils hold the tank at low frequency.
XCvi_p vi_p vss cap_cmim w=14.49u l=14.49u $ as the oscillator's cvi_p
XCvi_n vi_n vss cap_cmim w=14.49u l=14.49u
XMvi_p vint vi_p vint vss sg13_lv_nmos w=42u l=0.25u ng=42 rfmode=1 as=8.28p ad=7.98p ps=60.56u pd=57.96u $ as mvi_p
XMvi_n vint vi_n vint vss sg13_lv_nmos w=42u l=0.25u ng=42 rfmode=1 as=8.28p ad=7.98p ps=60.56u pd=57.96u
XRvi_p vi_p vvar vss rppd w=0.5u l=19u $ as rvi_p
XRvi_n vi_n vvar vss rppd w=0.5u l=19u
XCvp_p vp_p vss cap_cmim w=13.42u l=13.42u $ as cvp_p
XCvp_n vp_n vss cap_cmim w=13.42u l=13.42u
XMvp_p vprop vp_p vprop vss sg13_lv_nmos w=36u l=0.25u ng=36 rfmode=1 as=7.14p ad=6.84p ps=52.28u pd=49.68u $ as mvp_p
XMvp_n vprop vp_n vprop vss sg13_lv_nmos w=36u l=0.25u ng=36 rfmode=1 as=7.14p ad=6.84p ps=52.28u pd=49.68u
XRvp_p vp_p vvar vss rppd w=0.5u l=19u
XRvp_n vp_n vvar vss rppd w=0.5u l=19u
XCvvar vvar vss cap_cmim w=89.4u l=89.4u $ the oscillator's 12 pF on vvar

* divide the fitted frequency
* ctl is the divider's output frequency in MHz.
Bctl ctl vss V = 1e-6 / {ratio} * ({f0} + {ki1} * (v(vint) - {vi0}) + {ki2} * (v(vint) - {vi0})^2
+ + {kp1} * (v(vprop) - {vp0}) + {kp2} * (v(vprop) - {vp0})^2)

* mark the divider period
* d_osc schedules each edge as an event, so the marker's edges fall where the phase puts them
* whatever the analog time step. An analog edge made from the phase moved by up to 6 ps with the step.
Aosc ctl marker oscdiv_phase
.model oscdiv_phase d_osc(cntl_array=[0 1000] freq_array=[0 1e9] duty_cycle={duty} init_phase={phase}
+ rise_delay=1e-12 fall_delay=1e-12)
Amark [marker] [mark] oscdiv_edge
.model oscdiv_edge dac_bridge(out_low=0 out_high={high} t_rise={rise} t_fall={rise})
.ends oscdiv
