* Loop filter
.subckt lf vprop vint vcm vss

* proportional branch
* Raise Rp 20% above the plan's 30 kohm, because CPP delivers only 0.83 to 0.87 of its held current per
* second of phase error at tt and slow, and the calibration, which scales both pumps together, can't
* restore the loop's damping. With 30 kohm the model peaked by 1.7 dB at fast.
XRp vprop vcm vss rppd w=1u l=139.5u b=0 $ 36 kohm at tt, 139 squares of 260 ohm/sq and the two heads
* The oscillator's varactor pair puts 0.18 to 0.20 pF on vprop, the 200 um of wire from the pumps and to
* the oscillator 20 fF, the pump output 19 fF and the resistor 10 fF, so vprop holds about 0.35 pF in all
* with this capacitor, and the ripple pole is near 12.5 MHz.
XCp vprop vcm cap_cmim w=8.85u l=8.85u

* integral capacitor, 25 plates of 2.0 pF
XCi1 vint vss cap_cmim w=36.5u l=36.5u
XCi2 vint vss cap_cmim w=36.5u l=36.5u
XCi3 vint vss cap_cmim w=36.5u l=36.5u
XCi4 vint vss cap_cmim w=36.5u l=36.5u
XCi5 vint vss cap_cmim w=36.5u l=36.5u
XCi6 vint vss cap_cmim w=36.5u l=36.5u
XCi7 vint vss cap_cmim w=36.5u l=36.5u
XCi8 vint vss cap_cmim w=36.5u l=36.5u
XCi9 vint vss cap_cmim w=36.5u l=36.5u
XCi10 vint vss cap_cmim w=36.5u l=36.5u
XCi11 vint vss cap_cmim w=36.5u l=36.5u
XCi12 vint vss cap_cmim w=36.5u l=36.5u
XCi13 vint vss cap_cmim w=36.5u l=36.5u
XCi14 vint vss cap_cmim w=36.5u l=36.5u
XCi15 vint vss cap_cmim w=36.5u l=36.5u
XCi16 vint vss cap_cmim w=36.5u l=36.5u
XCi17 vint vss cap_cmim w=36.5u l=36.5u
XCi18 vint vss cap_cmim w=36.5u l=36.5u
XCi19 vint vss cap_cmim w=36.5u l=36.5u
XCi20 vint vss cap_cmim w=36.5u l=36.5u
XCi21 vint vss cap_cmim w=36.5u l=36.5u
XCi22 vint vss cap_cmim w=36.5u l=36.5u
XCi23 vint vss cap_cmim w=36.5u l=36.5u
XCi24 vint vss cap_cmim w=36.5u l=36.5u
XCi25 vint vss cap_cmim w=36.5u l=36.5u
.ends lf
