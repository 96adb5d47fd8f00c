* Oscillator with buffers
.subckt osc vint vprop b0 b1 b2 b3 b4 en ibias vvar ckd ckp ckn vdd vss

* place the core
Xcore outp outn vint vprop b0 b1 b2 b3 b4 en ibias vvar tail cs vdd vss vco

* return the tank and the tail through the coils
Xtank_p outp vss vss coil l=1n
Xtank_n outn vss vss coil l=1n
Xfilter tail cs vss coil l=1.04n $ largest 2f0 swing at cs in the running oscillator at 5.1 GHz, resonant at 10.1 to 10.2 GHz over the corners

* load the tank with the buffer wires
Xwire_p outp vss cparasitic c=4f
Xwire_n outn vss cparasitic c=4f

* buffer the tank
Xdivider_buffer outp outn ckd en vdd vss bufd
Xoutput_buffer outp outn ckp ckn en vdd vss bufo
.ends osc
