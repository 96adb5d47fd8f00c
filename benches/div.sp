Feedback divider ratio and release bench
.include blocks/div.sp
.include sg13g2_stdcell.spice

* supply the bench and drive the divider as its buffer will
* The sine sits slightly below mid-supply, at the trip point of the first inverter, so the clock has a 50% duty cycle.
vsup vdd 0 {vdd}
vosc osc 0 sin({0.475*vdd} {0.45*vdd} 5.72e+09 0 0 0)
rosc osc osci 100
Xb1 ck1 osci vdd 0 sg13g2_inv_4
Xb2 ck2 ck1 vdd 0 sg13g2_inv_8
* The series resistance stands for the buffer's output and gives edges of 25 ps at typical and 35 ps at slow.
Xrw ck2 in Rparasitic r=400
Xwin in 0 cparasitic c=6f

* release the divider on the second reference edge
* The first reference low phase is shortened to save simulated time.
vref refs 0 pwl(0 {vdd} 0.600n {vdd} 0.630n 0 1.200n 0 1.230n {vdd})
rref refs refr 200
Xr1 refbuf refr vdd 0 sg13g2_inv_2
Xr2 ref refbuf vdd 0 sg13g2_inv_2
vrun runs 0 pwl(0 0 0.100n 0 0.130n {vdd})
rrun runs runr 200
Xq1 runb runr vdd 0 sg13g2_inv_1
Xq2 run runb vdd 0 sg13g2_inv_1

* step the ratio once per output period
* Each code lands one oscillator period before the output edge that starts its period, when no cell
* has a decision pending, so every period counts one ratio only.
vp0 pd0 0 pwl(0 {vdd*0} 6.8716n {vdd*0} 6.8916n {vdd*1} 9.8436n {vdd*1} 9.8636n {vdd*0} 12.9905n {vdd*0} 13.0105n {vdd*1} 16.3121n {vdd*1} 16.3321n {vdd*0} 19.8086n {vdd*0} 19.8286n {vdd*1} 23.4800n {vdd*1} 23.5000n {vdd*0} 27.3261n {vdd*0} 27.3461n {vdd*1} 31.3471n {vdd*1} 31.3671n {vdd*0} 35.5429n {vdd*0} 35.5629n {vdd*1} 39.9135n {vdd*1} 39.9335n {vdd*0} 44.4590n {vdd*0} 44.4790n {vdd*1} 49.1793n {vdd*1} 49.1993n {vdd*0} 54.0744n {vdd*0} 54.0944n {vdd*1} 59.1443n {vdd*1} 59.1643n {vdd*0} 64.3891n {vdd*0} 64.4091n {vdd*1})
rp0 pd0 pr0 1k
Xp0 p0 pr0 vdd 0 sg13g2_buf_1
vp1 pd1 0 pwl(0 {vdd*0} 9.8436n {vdd*0} 9.8636n {vdd*1} 16.3121n {vdd*1} 16.3321n {vdd*0} 23.4800n {vdd*0} 23.5000n {vdd*1} 31.3471n {vdd*1} 31.3671n {vdd*0} 39.9135n {vdd*0} 39.9335n {vdd*1} 49.1793n {vdd*1} 49.1993n {vdd*0} 59.1443n {vdd*0} 59.1643n {vdd*1})
rp1 pd1 pr1 1k
Xp1 p1 pr1 vdd 0 sg13g2_buf_1
vp2 pd2 0 pwl(0 {vdd*0} 16.3121n {vdd*0} 16.3321n {vdd*1} 31.3471n {vdd*1} 31.3671n {vdd*0} 49.1793n {vdd*0} 49.1993n {vdd*1})
rp2 pd2 pr2 1k
Xp2 p2 pr2 vdd 0 sg13g2_buf_1
vp3 pd3 0 pwl(0 {vdd*0} 31.3471n {vdd*0} 31.3671n {vdd*1})
rp3 pd3 pr3 1k
Xp3 p3 pr3 vdd 0 sg13g2_buf_1

* load the divider with 8 fF of wire and the clock pins of the PFD flip-flop and DIV2
* Each clock pin of sg13g2_dfrbp_1 is an inverter of the size of sg13g2_inv_1, so that cell stands in for both.
Xdut in ref p0 p1 p2 p3 run out vdd 0 div
Xwout out 0 cparasitic c=8f
Xpfd pfdclk out vdd 0 sg13g2_inv_1
Xdiv2 div2clk out vdd 0 sg13g2_inv_1

.option method=trap
.tran 3.50p 70.683n 0 3.50p

.control
run
let vh = mean(v(vdd))/2
* time the release
meas tran tref when v(ref)=vh rise=1
* find the rising edges of out
let hi = v(out) gt vh
let npts = length(hi)
let last = npts - 1
let prv = npts - 2
let up = hi[1,$&last] - hi[0,$&prv]
let rise = up gt 0.5
let tr = time[1,$&last]
let first = vecmin(tr*rise + 1*(1 - rise))
let latency_ps = (first - tref - 16*1.748251748e-10)*1e12
let miscounts = 0
* judge each ratio on its own period, from the edge that actually ended the one before
let tprev = first
* check ratio 16
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 15.5) | (cycles > 16.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 17
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 16.5) | (cycles > 17.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 18
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 17.5) | (cycles > 18.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 19
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 18.5) | (cycles > 19.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 20
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 19.5) | (cycles > 20.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 21
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 20.5) | (cycles > 21.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 22
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 21.5) | (cycles > 22.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 23
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 22.5) | (cycles > 23.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 24
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 23.5) | (cycles > 24.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 25
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 24.5) | (cycles > 25.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 26
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 25.5) | (cycles > 26.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 27
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 26.5) | (cycles > 27.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 28
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 27.5) | (cycles > 28.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 29
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 28.5) | (cycles > 29.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 30
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 29.5) | (cycles > 30.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
* check ratio 31
let after = rise*(tr gt tprev + 0.5*1.748251748e-10)
let tnext = vecmin(tr*after + 1*(1 - after))
let cycles = (tnext - tprev)/1.748251748e-10
if (cycles < 30.5) | (cycles > 31.5)
  let miscounts = miscounts + 1
end
let tprev = tnext
print miscounts latency_ps
* print the run's cost
rusage all
.endc
.end
