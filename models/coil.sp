* Coil pi model
* The kit has no inductor model, so every coil is this network and stays outside the blocks.
* Series L and R with a small oxide capacitance and spreading resistance to the substrate at each end.
* The series R solves Im(Y)/Re(Y) = -q for the whole network with one end grounded, at fq and 27 C.
* Rparasitic carries the top metal's TC1, so Q falls as the coil heats.
.subckt coil a b sub l=1n q=10 fq=5.1g csub=15f rsub=400
.param wl={2*3.14159265*fq*l}
.param xsub={1/(2*3.14159265*fq*csub)}
.param gsub={rsub/(rsub*rsub+xsub*xsub)}
.param bsub={xsub/(rsub*rsub+xsub*xsub)}
.param asub={bsub+q*gsub}
.param rs={(sqrt(q*q-4*asub*(asub*wl*wl-wl))-q)/(2*asub)}
Lser a mid {l}
Xser mid b Rparasitic r={rs}
Csuba a suba {csub}
Rsuba suba sub {rsub}
Csubb b subb {csub}
Rsubb subb sub {rsub}
.ends coil
