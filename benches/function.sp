* tsubiasref power-up at word 10000: VREF, IREF, supply current and settling
.include benches/probed.spice
.include benches/sink.spice
.include benches/pacing.spice
.include design/bandgap_core.spice
.include design/bandgap_amplifier.spice
.include design/startup.spice
.include design/converter.spice
.include design/trim_resistor.spice

* supply ramp over 10 us from 1 us, EN and the trim word follow it
* EN's own current counts as supply current.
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

* step pacing through the first 100 us (benches/pacing.spice)
Xpace 0 pacing t_on=0 t_off=100u

* loads
Cvref VREF 0 1p
Viref IREF SINKIN 0
Xsink SINKIN 0 sink

Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF PG PG PG X X VDDC tsubiasref_probed
Vcore VDD VDDC 0

.control
set wr_singlescale
set wr_vecnames
save v(vref) i(vsup) i(ven) i(viref) i(vcore)
* Steps longer than 0.25 us lose the extracted core as the start-up kick releases (at 0.5
* to 1 us, 1 to 9 of 30 mismatch samples stopped with 'timestep too small'). The pacing
* capacitors hold them to 0.24 us through the first 100 us, while the core starts (within
* 60 us at the slow end), and the rest of the run takes steps of up to 1 us.
tran 0.5u 1m 0 1u uic
let core = i(vcore)

* A failed meas keeps the value set before it, and a window past the end of the run
* reads as a short one, so the overshoot measures start from -1 and the run must reach 1 ms.
let vref_avg = -1
let vref_peak = -1
let iref_avg = -1
let iref_peak = -1
let tran_end = time[length(time) - 1]
meas tran core_avg avg core from=950u to=1m
meas tran vref_avg avg v(vref) from=950u to=1m
meas tran vref_peak max v(vref) from=1u to=1m
meas tran iref_avg avg i(viref) from=950u to=1m
meas tran iref_peak max i(viref) from=1u to=1m
let supply_current = i(vsup) + i(ven)
meas tran idd_avg avg supply_current from=950u to=1m
let core_ua = core_avg * 1e6
echo "core_ua = $&core_ua"

* A zero-state run prints no figure and writes no wave, so the rows are not met.
if core_ua > 0.9
  wrdata function_vref.txt v(vref)
  let vref_mv = vref_avg * 1e3
  let iref_na = iref_avg * 1e9
  let idd_ua = -idd_avg * 1e6
  echo "vref_mv = $&vref_mv"
  echo "iref_na = $&iref_na"
  echo "idd_ua = $&idd_ua"

  * peak after the ramp starts, above the final value
  if tran_end > 0.999m and vref_avg > 0 and vref_peak >= vref_avg
    let vref_peak_pct = (vref_peak - vref_avg) / vref_avg * 100
    echo "vref_peak_pct = $&vref_peak_pct"
  else
    echo "overshoot measures did not run, no vref_peak_pct"
  end
  if tran_end > 0.999m and iref_avg > 0 and iref_peak >= iref_avg
    let iref_peak_pct = (iref_peak - iref_avg) / iref_avg * 100
    echo "iref_peak_pct = $&iref_peak_pct"
  else
    echo "overshoot measures did not run, no iref_peak_pct"
  end
else
  echo "core is off, no figures"
end
.endc
.end
