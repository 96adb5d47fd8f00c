Core-clock path: OUTDIV, OUTDRV and the spine at 5.2 GHz
.include models/spine.sp
.include sg13g2_stdcell.spice

.param fin=5.2g period={1/fin} half={period/2} edge=30p
.param shift=100n

* supplies
vdiv vdd 0 {vdd}
vdrv vdrive 0 {vdd}
vbuf vbuffer 0 {vdd}

* stand-in for BUFO
* The offset sources hold both inputs at vdd/2 until 20 ps, so that the coupling caps start near their
* running charge.
vsrcp srcp offp pulse(0 {vdd} 20p {edge} {edge} {half-edge} {period})
voffp offp 0 pulse({vdd/2} 0 20p 15p 15p 1 2)
vsrcn srcn offn pulse({vdd} 0 20p {edge} {edge} {half-edge} {period})
voffn offn 0 pulse({-vdd/2} 0 20p 15p 15p 1 2)
rsrcp srcp drvp 100
rsrcn srcn drvn 100
xbufp clkp drvp vbuffer 0 sg13g2_inv_2
xbufn clkn drvn vbuffer 0 sg13g2_inv_2
xwirep clkp 0 cparasitic c=4f
xwiren clkn 0 cparasitic c=4f

* stand-in for BIAS
iref vdd biasref 50u
xbiasref biasref biasref 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbiassink ibias biasref 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* out_en from the logic
* Each edge is centred on its nominal time. The settling pass moves the delay to a rising edge of out, so the
* first edge lands 50 ps after one and the others at 180 ps and 300 ps.
.param tout=2/fin
.param t1={10*tout+50p} t2={15*tout+50p} t3={20*tout+180p}
.param t4={25*tout+180p} t5={30*tout+300p} t6={35*tout+300p}
ven enset 0 pwl(0 {vdd} {t1-20p} {vdd} {t1+20p} 0 {t2-20p} 0 {t2+20p} {vdd} {t3-20p} {vdd} {t3+20p} 0
+ {t4-20p} 0 {t4+20p} {vdd} {t5-20p} {vdd} {t5+20p} 0 {t6-20p} 0 {t6+20p} {vdd}) td={shift}
ren enset en 200
xwireen en 0 cparasitic c=5f

* path under test
xdiv clkp clkn en ibias divout vdd 0 outdiv
xdrv divout near vdrive 0 outdrv
xspine near far 0 spine

* start the master off balance and the slave at its running mean
.ic v(xdiv.masterp)={vdd-0.22} v(xdiv.mastern)={vdd-0.42} v(xdiv.slavep)={vdd-0.32} v(xdiv.slaven)={vdd-0.32}
.options method=trap

.control
* find a rising edge of out
* The run pauses after the settling pass and carries on with the enable sequence, so that those 4.6 ns are
* simulated once.
echo "out: settling pass"
stop when time > 4.6e-9
tran 1p 21n 0 2p
let vh = v(vdd)[0]/2
let tin1 = -1
let tin2 = -1
let tedge = -1
meas tran tin1 when v(drvp)=$&vh fall=10
meas tran tin2 when v(drvp)=$&vh fall=11
meas tran tedge when v(divout)=$&vh rise=1 td=4n
if tedge < 0
  echo "error: out does not toggle in the settling pass"
  quit 1
end
let tperiod = 2*(tin2-tin1)
let tstop = tedge + 41*tperiod
if tstop > 21e-9
  echo "error: the enable sequence ends after the run"
  quit 1
end
set edgetime = "$&tedge"
set periodtime = "$&tperiod"
set stoptime = "$&tstop"

* run the sequence
echo "out: enable sequence"
alter @ven[td] = $&tedge
delete all
stop when time > $stoptime
resume
let vsup = v(vdd)[0]
let vh = vsup/2
let vlo = 0.2*vsup
let vhi = 0.8*vsup
let tperiod = $periodtime
let tend = $stoptime

* duty, edges and power over six cycles before the first enable edge
let ta = -1
let tb = -1
let tfall = -1
meas tran ta when v(far)=$&vh rise=1 td=5n
meas tran tb when v(far)=$&vh rise=7 td=5n
meas tran tfall when v(far)=$&vh fall=1 td=5n
let rise1 = -1
let rise2 = -1
let fall1 = -1
let fall2 = -1
* Count each edge from a mid-swing crossing of the opposite edge. Counted from a fixed time, an edge
* that straddles it pairs its 20% point with the next edge's 80% point.
meas tran rise1 trig v(far) val=$&vlo rise=1 td=$&tfall targ v(far) val=$&vhi rise=1 td=$&tfall
meas tran rise2 trig v(far) val=$&vlo rise=3 td=$&tfall targ v(far) val=$&vhi rise=3 td=$&tfall
meas tran fall1 trig v(far) val=$&vhi fall=1 td=$&ta targ v(far) val=$&vlo fall=1 td=$&ta
meas tran fall2 trig v(far) val=$&vhi fall=3 td=$&ta targ v(far) val=$&vlo fall=3 td=$&ta
if ta < 0 or tb < 0 or tfall < 0 or rise1 < 0 or rise2 < 0 or fall1 < 0 or fall2 < 0
  echo "error: far end of the spine does not toggle"
  quit 1
end
let high = v(far) gt vh
meas tran hightime integ high from=$&ta to=$&tb
meas tran idiv avg i(vdiv) from=$&ta to=$&tb
meas tran idrv avg i(vdrv) from=$&ta to=$&tb
let duty = 100*hightime/(tb-ta)
let duty_error_pct = abs(duty-50)
let edge_ps = 1e12*max(max(rise1, rise2), max(fall1, fall2))
let outdiv_mw = -1e3*vsup*idiv
let outdrv_mw = -1e3*vsup*idrv
let power_mw = outdiv_mw + outdrv_mw

* check every cycle of out and of the far end through the enable sequence
* A window is one period long and starts a quarter period ahead of a rising edge, so it holds one pulse or
* none. A pulse narrower than 90% of a half-period, or a swing that stops between 20% and 80%, is a runt.
let cycles = floor((tend-ta)/tperiod) - 1
let runts = 0
let stopped = 0
let shortest = 1e3
foreach node divout far
  echo "out: checking every cycle of $node"
  let first = -1
  meas tran first when v($node)=$&vh rise=1 td=5n
  let level = v($node) gt vh
  let k = 0
  while k < cycles
    let w0 = first + k*tperiod - tperiod/4
    let w1 = w0 + tperiod
    meas tran width integ level from=$&w0 to=$&w1
    meas tran peak max v($node) from=$&w0 to=$&w1
    if width < 1e-13
      if peak > vlo
        let runts = runts + 1
      end
      if peak <= vlo
        let stopped = stopped + 1
      end
    else
      let pct = 100*width/(tperiod/2)
      if pct < shortest
        let shortest = pct
      end
      if pct < 90 or peak < vhi
        let runts = runts + 1
      end
    end
    let k = k + 1
  end
end

* phase of each enable edge after the last rising edge of out
let enphase = vector(6)
let j = 0
while j < 6
  let crossing = j + 1
  let tcross = -1
  meas tran tcross when v(en)=$&vh cross=$&crossing
  let enphase[j] = 1e12*(tcross - $edgetime - floor((tcross - $edgetime)/tperiod)*tperiod)
  let j = j + 1
end
let en_phase_ps = enphase[0]

echo "duty = $&duty"
echo "duty_error_pct = $&duty_error_pct"
echo "edge_ps = $&edge_ps"
echo "power_mw = $&power_mw"
echo "outdiv_mw = $&outdiv_mw"
echo "outdrv_mw = $&outdrv_mw"
let checked = 2*cycles
echo "cycles_checked = $&checked"
echo "stopped_cycles = $&stopped"
echo "runt_pulses = $&runts"
echo "shortest_pulse_pct = $&shortest"
echo "en_phase_ps = $&en_phase_ps"
echo "out: enable edges fall, rise, fall, rise, fall, rise at $&enphase ps after a rising edge of out"
* print the run's cost
rusage all
.endc
.end
