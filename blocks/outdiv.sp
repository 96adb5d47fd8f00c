* CML divide-by-two with CMOS output
.subckt outdiv inp inn en ibias out vdd vss

* CML latch with rppd loads
* The clock devices are the tail: their gates sit at the mirror level plus the AC-coupled clock, so no
* separate tail device is stacked. A tail stack does not fit under 1.14 V with this swing.
.subckt cml qp qn dp dn clk clkb vdd vss
xloadp vdd qp vss rppd w=0.5u l=3.2u $ 1.8 kohm, 0.45 to 0.85 V swing over the corners
xloadn vdd qn vss rppd w=0.5u l=3.2u
xdatap qn dp track vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ steers the tail with the 0.45 V swing of the slow corner
xdatan qp dn track vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xholdp qn qp hold vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ regenerates within the 87 ps hold phase at 5.72 GHz and slow
xholdn qp qn hold vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xtrack track clk vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ each latch draws 0.36 to 0.62 mA over the corners
xhold hold clkb vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
.ends cml

* static latch, transparent while g is high, inverting
.subckt latch d qb g gb vdd vss
xpassn d g x vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ with the inverter, about 120 ps from clock to output at slow
xpassp d gb x vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xinvn qb x vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the next pass gate directly
xinvp qb x vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkeepn x qb keepn vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, off while transparent
xkeepgn keepn gb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeepp x qb keepp vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeepgp keepp g vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends latch

* reference current
xbiasdiode ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 50 uA at about 0.75 V, long for matching
xbiasmirror nbias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ copies 50 uA into the NMOS reference
xbiasref nbias nbias vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets the DC gate level of the clock devices near 0.7 V
xbiasdecap nbias vss cap_cmim w=8u l=8u

* clock coupling
* The 24 fF against the gates of two clock devices gives them a 0.65 V swing around nbias.
xclkcapp inp clkp cap_cmim w=4u l=4u
xclkcapn inn clkn cap_cmim w=4u l=4u
xclkresp nbias clkp vss rppd w=0.5u l=40u $ 21 kohm, 0.8 ns
xclkresn nbias clkn vss rppd w=0.5u l=40u

* master and slave
xmaster masterp mastern slaven slavep clkn clkp vdd vss cml
xslave slavep slaven masterp mastern clkp clkn vdd vss cml

* trip-point reference
xtripn trip trip vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ exact copy of the input inverters
xtripp trip trip vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtripdecap trip vss cap_cmim w=8u l=8u

* AC coupling to CMOS
xaccapp slavep acp cap_cmim w=7u l=7u $ 74 fF keeps 70 to 90% of the swing
xaccapn slaven acn cap_cmim w=7u l=7u
xacresp trip acp vss rppd w=0.5u l=30u $ 16 kohm, 1.5 ns with the coupling cap
xacresn trip acn vss rppd w=0.5u l=30u
xinpn fulln acp vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fast enough with a 0.2 V input at the slow corner
xinpp fulln acp vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xinnn fullp acn vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xinnp fullp acn vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* pair the two rails
* The cross-coupled pairs make each pair of nodes switch as one event, which holds the duty at 50% by symmetry.
* Stronger pairs add hysteresis that the 0.2 V input can't overcome at the slow corner.
xpairn1 fullp fulln vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpairp1 fullp fulln vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpairn2 fulln fullp vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpairp2 fulln fullp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* square up both rails
xsharpn1 clkgate fullp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fanout 2 into the gate and the logic clock
xsharpp1 clkgate fullp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsharpn2 clkspare fulln vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsharpp2 clkspare fulln vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsharpn3 clkspare clkgate vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ ties the rails again after the second inversion
xsharpp3 clkspare clkgate vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsharpn4 clkgate clkspare vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsharpp4 clkgate clkspare vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* gate the output clock
xgaten1 gated clkgate gatemid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series match the pull-up
xgaten2 gatemid engate vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgatep1 gated clkgate vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xgatep2 gated engate vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only holds gated high when stopped
xoutn out gated vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ fanout 2.2 into the driver
xoutp out gated vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* clock for the enable logic
* Each phase is one inverter from its own rail, so clock and clockb don't overlap, and the gate latch opens
* one inverter after clkgate falls. The rails carry equal loads.
xclockbn clockb clkgate vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives three pass gates and keepers
xclockbp clockb clkgate vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xclockn clock clkspare vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xclockp clock clkspare vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdummyn dummy clkspare vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ load of the gate
xdummyp dummy clkspare vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* retime the enable
* Two falling-edge flops take en from its own domain. The second flop's slave is the gate latch, which is open
* while clkgate is low, so that engate only moves while the gate's clock input is low. The gate latch is clocked
* by clkgate and clkspare themselves, without the lag of the clock buffers, so that engate settles at least
* 50 ps before clkgate rises at the slow corner.
xsync1 en sync1 clock clockb vdd vss latch
xsync2 sync1 sync2 clockb clock vdd vss latch
xsync3 sync2 sync3 clock clockb vdd vss latch
xgatelatch sync3 engate clkspare clkgate vdd vss latch
xbalance clkspare vss vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ evens the gate latch load on the rails
.ends outdiv
