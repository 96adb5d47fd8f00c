* Core-clock spine wire load
.subckt spine near far vss
* Each segment is 600 um of 5 um wide TopMetal2 at 11 mohm/sq, 1.3 ohm, and 0.1 pF of wire.
* Rparasitic carries the metal's temperature coefficient and cparasitic the cap corner.
xwire1 near tap1 Rparasitic r=1.3
xload1 tap1 vss cparasitic c=100f
xwire2 tap1 tap2 Rparasitic r=1.3
xload2 tap2 vss cparasitic c=100f
xwire3 tap2 tap3 Rparasitic r=1.3
xload3 tap3 vss cparasitic c=100f
xwire4 tap3 tap4 Rparasitic r=1.3
xload4 tap4 vss cparasitic c=100f
xwire5 tap4 far Rparasitic r=1.3
xload5 far vss cparasitic c=100f
.ends spine
