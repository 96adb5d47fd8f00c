Bias start-up, reference currents and vcm under pump pulses

* ramp the supply and meter it
vsupply vdd 0 pwl(0 0 1u {vdd})
vmeter vdd vdd_bias 0

* enable the bias from the supply itself
xbias vdd ivco icpp icpi iout vcm vvar vmid vlo vhi vdd_bias 0 bias

* load the outputs with the consumers' diodes, as drawn in the oscillator and the integral pump
vsense_vco vco_diode ivco 0
xload_vco vco_diode vco_diode vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
vsense_cpp cpp_diode icpp 0
xload_cpp cpp_diode cpp_diode vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
vsense_cpi cpi_diode icpi 0
xload_cpi cpi_diode cpi_diode vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
vsense_div div_diode iout 0
xload_div div_diode div_diode vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* load vcm with the loop filter branch and the rest of vprop's capacitance
xrp vprop vcm 0 rppd w=1u l=116.5u
xcp vprop vcm cap_cmim w=8.94u l=8.94u
xwire_vprop vprop 0 cparasitic c=145f

* pulse vprop as the proportional pump does, 100 uA for 0.5 ns each 5 ns from 8 us
ipump 0 vprop pulse(0 100u 8u 50p 50p 0.4n 5n)

* add wire and gate loads
xwire_vcm vcm 0 cparasitic c=10f
xwire_vvar vvar 0 cparasitic c=30f
xwire_vmid vmid 0 cparasitic c=15f
xwire_vlo vlo 0 cparasitic c=15f
xwire_vhi vhi 0 cparasitic c=15f

.option method=trap

.control
* run from the start of the ramp to 1 us into the pulses
tran 2n 9u 0 10n

* take final values before the pulses
meas tran ivco_a avg i(vsense_vco) from=7u to=8u
meas tran icpp_a avg i(vsense_cpp) from=7u to=8u
meas tran icpi_a avg i(vsense_cpi) from=7u to=8u
meas tran iout_a avg i(vsense_div) from=7u to=8u
meas tran supply_a avg i(vmeter) from=7u to=8u
meas tran supply_v avg v(vdd) from=7u to=8u
meas tran vcm_v avg v(vcm) from=7u to=8u
meas tran vmid_v avg v(vmid) from=7u to=8u
meas tran vlo_v avg v(vlo) from=7u to=8u
meas tran vhi_v avg v(vhi) from=7u to=8u
meas tran vvar_v avg v(vvar) from=7u to=8u

* find the last crossing of 90% of the final ivco
let ivco_90 = 0.9*ivco_a
meas tran ivco_90_s when i(vsense_vco)=$&ivco_90 cross=last

* measure vcm over the last 200 ns of pulses
meas tran vcm_pulsed avg v(vcm) from=8.8u to=9u
meas tran vcm_pp pp v(vcm) from=8.8u to=9u

* print figures
let startup_us = ivco_90_s*1e6
let ivco_ua = ivco_a*1e6
let icpp_ua = icpp_a*1e6
let icpi_ua = icpi_a*1e6
let iout_ua = iout_a*1e6
let power_uw = supply_a*supply_v*1e6
let vcm_shift_mv = (vcm_pulsed-vcm_v)*1e3
let vcm_ripple_mv = vcm_pp*1e3
echo "startup_us = $&startup_us"
echo "ivco_ua = $&ivco_ua"
echo "icpp_ua = $&icpp_ua"
echo "icpi_ua = $&icpi_ua"
echo "iout_ua = $&iout_ua"
echo "power_uw = $&power_uw"
echo "vcm_shift_mv = $&vcm_shift_mv"
echo "vcm_ripple_mv = $&vcm_ripple_mv"
* print the run's cost
rusage all
.endc

.end
