* Loop filter
.subckt lf vprop vint vcm vss

* proportional branch
* Size Rp for the charge that CPP delivers with the phase error held for a few cycles, about its held
* current per second of error, since the loop's bandwidth is a 40 to 50 cycle period. CPP's reference is
* raised 1.75 times in BIAS and Rp cut to match, because CPP's noise power, which its replica branch sets,
* grows only as about the square root of its current. Raising Rp alone made the jitter worse.
XRp vprop vcm vss rppd w=1u l=72.7u b=0 $ 18.8 kohm at tt, 72.7 squares of 258 ohm/sq with the two heads
* The oscillator's varactor pair puts 0.18 to 0.20 pF on vprop, the 200 um of wire from the pumps and to
* the oscillator 20 fF, the pump output 19 fF and the resistor 10 fF, so vprop holds about 0.35 pF in all
* with this capacitor, and the ripple pole is near 24 MHz at tt.
XCp vprop vcm cap_cmim w=8.85u l=8.85u

* integral capacitor, 21 plates of 2.0 pF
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
.ends lf
