* Feedback divider chain
.subckt div in ref p0 p1 p2 p3 run out vdd vss

* arm on the falling edge of ref
* run is sampled half a reference period before the release, which leaves that long for
* metastability to settle. The sampler is a negative-edge TSPC chain, and armb is high while disarmed.
Xpr1 rx run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 200 MHz, minimum devices throughout
Xnr1 rx run nr1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pr1
Xnr2 nr1 ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pr1
Xpr2 pr2 ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pr1
Xpr3 ry rx pr2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pr1
Xnr3 ry ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pr1
Xpr4 pr4 ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pr1
Xpr5 armb ry pr4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pr1
Xnr4 armb ry vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pr1
Xpr6 arm armb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pr1
Xnr6 arm armb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pr1

* release on the rising edge of ref
* go latches itself once ref has risen with the chain armed, and drops at once when run falls.
Xpg1 gob arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
Xpg2 gob run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pg1
Xpg3 pg3 ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pg1
Xpg4 gob go pg3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pg1
Xng1 gob ref ng2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ref edge to release in one stage
Xng2 gob go ng2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper path
Xng3 ng2 run ng3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as ng1
Xng4 ng3 arm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as ng1
Xpg5 go gob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives six hold gates
Xng5 go gob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as pg5

* chain the 2/3 cells
* Cell 2 is clocked by A of cell 1 through two inverters, the first of them inside cell 1, and
* cells 3 and 4 by A of the cell before through one more inverter, so every cell steps on a rising
* A. While held, cell 1 keeps A high and cells 2 to 4 are forced to A low and B low, except B of
* cell 4, which is forced high. The first output edge then comes N input periods after the last
* edge before cell 1 starts.
Xc1 in s1 gob a1 a1b vdd vss div23_tspc
* Skew the clock inverter of cell 2 towards its rising edge. The high phase of A is the short one
* (about 135 ps at slow), and a balanced inverter shrank it further, below what cell 2 needs.
Xpk2 c2 a1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ten clock gates of cell 2, about 14 fF
Xnk2 c2 a1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fall has the long low phase of A
Xc2 c2 m2 p1 m1b n34 gob go a2 ab2 s1 mark vdd vss div23_fast
Xpk3 c3 ab2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight clock gates of cell 3
Xnk3 c3 ab2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as pk3
Xc3 c3 e4 p2 gob gob vdd a3 ab3 b3 vdd vss div23
Xpk4 c4 ab3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ clock gates of cell 4 and of E, edges as c3
Xnk4 c4 ab3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as pk4
Xc4 c4 vdd p3 gob vss go a4 ab4 b4 vdd vss div23

* register B of cell 4 as the modulus of cell 3
Xpe1 b4b b4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ slow cell
Xne1 b4b b4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pe1
Xpe2 ne2 b4b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as pe1
Xpe3 ex c4 ne2 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as pe1
Xne3 ex b4b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pe1
Xpe4 ey c4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as pe1
Xne4 ey c4 ne5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as pe1
Xne5 ne5 ex vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as pe1
Xpe6 e4 ey vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pe1
Xne6 e4 c4 ne7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as pe1
Xne7 ne7 ey vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as pe1
Xne8 e4 gob vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold, the clock is low then

* decode the modulus of cells 1 and 2
* B of cells 3 and 4 and E move only while B of cell 2 is low, so these gates have a period of
* cell 2 to settle. Cell 2 adds its own B for cell 1.
Xpm1 m2b b3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ one period of cell 2 of slack
Xpm2 m2b e4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as pm1
Xnm1 m2b b3 nm1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as pm1
Xnm2 nm1 e4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as pm1
Xpm3 m2 m2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pm1
Xnm3 m2 m2b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as pm1
Xpm4 m1b b3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as pm1
Xpm5 m1b e4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as pm1
Xpm6 m1b p0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as pm1
Xnm4 m1b b3 nm4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pm1
Xnm5 nm4 e4 nm5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pm1
Xnm6 nm5 p0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pm1
* mark the period with B of cells 3 and 4
* The output itself is a clocked stage of cell 2, where B of cell 2 is formed.
Xpn1 n34 b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ a period of cell 2 of slack
Xpn2 n34 b4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pn1
Xnn1 n34 b3 nn1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pn1
Xnn2 nn1 b4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as pn1

* drive fb
* The PFD's input gates switch about 0.6 ps later for each ps of 20 to 80% edge time, so fb must rise as
* fast as ref at every corner. Two stages gave 60 ps at slow and put the fb path 18 ps behind ref.
Xpo1 markb mark vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the marker
Xno1 markb mark vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as po1
Xpo2 fb1 markb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ taper of 2.5
Xno2 fb1 markb vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ as po2
Xpo3 fb2 fb1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ taper of 2.4
Xno3 fb2 fb1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as po3
Xpo4 out fb2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 8 fF of wire and the PFD and DIV2 inputs, 33 ps edges at slow
Xno4 out fb2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as po4
.ends div
