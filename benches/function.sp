* tsubiasref power-up at word 10000: VREF, IREF, supply current and settling
.include design/tsubiasref.spice
.include benches/sink.spice

* supply ramp over 10 us from 1 us, EN and the trim word follow it
* The start-up's detector runs from EN, so EN's current counts as supply current.
Vsup SUP 0 pwl(0 0 1u 0 11u {vdd})
Rsup SUP VDD 10
Ven ENS 0 pwl(0 0 1u 0 11u {vdd})
Ren ENS EN 2k
Vt4 T4S 0 pwl(0 0 1u 0 11u {vdd})
Rt4 T4S TRIM4 2k
Rt3 0 TRIM3 2k
Rt2 0 TRIM2 2k
Rt1 0 TRIM1 2k
Rt0 0 TRIM0 2k

* loads
Cvref VREF 0 1p
Viref IREF SINKIN 0
Xsink SINKIN 0 sink

Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF tsubiasref

.control
set wr_singlescale
set wr_vecnames
save v(vref) i(vsup) i(ven) i(viref) @q.xdut.xcore.xq1.qnpn13g2[ic]
tran 0.5u 1m 0 1u uic
let core = @q.xdut.xcore.xq1.qnpn13g2[ic]
meas tran core_avg avg core from=950u to=1m
meas tran vref_avg avg v(vref) from=950u to=1m
meas tran iref_avg avg i(viref) from=950u to=1m
let supply_current = i(vsup) + i(ven)
meas tran idd_avg avg supply_current from=950u to=1m
let core_ua = core_avg * 1e6
echo "core_ua = $&core_ua"

* A zero-state run prints no figure and writes no wave, so the rows are not met.
if core_ua > 0.05
  wrdata function_vref.txt v(vref)
  let vref_mv = vref_avg * 1e3
  let iref_na = iref_avg * 1e9
  let idd_ua = -idd_avg * 1e6
  echo "vref_mv = $&vref_mv"
  echo "iref_na = $&iref_na"
  echo "idd_ua = $&idd_ua"
else
  echo "core is off, no figures"
end
.endc
.end
