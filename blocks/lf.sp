* Loop filter
.subckt lf vprop vint vcm vss

* proportional branch
XRp vprop vcm vss rppd w=1u l=116.5u b=0 $ 30.0 kohm at tt, 116 squares of 260 ohm/sq and the two heads
* Cp sets the ripple pole with Rp at 20 MHz, so vprop needs 0.265 pF in all. The oscillator's
* varactor pair brings 0.10 pF, the 200 um of wire from the pumps and to the oscillator 20 fF,
* the pump output 19 fF and the resistor 8 fF, which leaves 0.118 pF for this capacitor.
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
