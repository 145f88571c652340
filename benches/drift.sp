* tsubiasref VREF drift over 0 to 70 C, box method, word 10000
.include benches/probed.spice
.include benches/sink.spice
.include design/bandgap_core.spice
.include design/bandgap_amplifier.spice
.include design/startup.spice
.include design/converter.spice
.include design/trim_resistor.spice

* supply and pins
Vsup SUP 0 {vdd}
Rsup SUP VDD 10
Ven ENS 0 {vdd}
Ren ENS EN 2k
Vt4 T4S 0 {vdd}
Rt4 T4S TRIM4 2k
Rt3 0 TRIM3 2k
Rt2 0 TRIM2 2k
Rt1 0 TRIM1 2k
Rt0 0 TRIM0 2k

* loads
Cvref VREF 0 1p
Viref IREF SINKIN 0
Xsink SINKIN 0 sink

* the start-up's pin is joined through a probe to read its current into PG
Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF PGA PG PGS X XS VDDC tsubiasref_probed
Vcore VDD VDDC 0
Vpga PGA PG 0
Vpgs PGS PG 0
Vxs X XS 0

* Without a guess the operating point can fail to converge, so the main nets get one.
* The OTA's inner nets and the Q2 node are guessed too: with 144 npn in the extracted
* core, KLU lost the first point of some sweeps without them.
.nodeset v(pg)={vdd-0.48} v(vref)=0.6 v(xdut.va)=0.6 v(xdut.vb)=0.6 v(x)=0.6
.nodeset v(xdut.xamp.tail)=0.42 v(xdut.xamp.load)={vdd-0.51} v(xdut.xamp.bias)=0.25 v(xdut.xcore.vc)=0.49

.control
* Both halves start at 27 C and step outwards, so every point starts from the
* solution before it.
dc temp 27 0 -1
let cold_core = i(vcore)
let cold_vref = v(vref)
let cold_points = length(cold_vref)
set cold = "$curplot"
dc temp 27 70 1
let core = i(vcore)
let points = length(v(vref)) + {$cold}.cold_points
let core_min_ua = min(vecmin(core), vecmin({$cold}.cold_core)) * 1e6
let vmax = max(vecmax(v(vref)), vecmax({$cold}.cold_vref))
let vmin = min(vecmin(v(vref)), vecmin({$cold}.cold_vref))
let vnom = v(vref)[0]
let tc_ppm = (vmax - vmin) / (vnom * 70) * 1e6
let pg_leak_na = i(vpgs)[43] * 1e9
let vref_27_mv = vnom * 1e3
echo "core_min_ua = $&core_min_ua"
echo "vref_27_mv = $&vref_27_mv"
echo "startup_pg_70c_na = $&pg_leak_na"

* A zero-state point anywhere in the sweep, or a short sweep, voids the figure.
if core_min_ua > 0.9 & points = 72
  echo "tc_ppm = $&tc_ppm"
  set wr_singlescale
  set wr_vecnames
  wrdata drift_hot.txt v(vref)
  setplot $cold
  wrdata drift_cold.txt v(vref)
else
  echo "core is off in the sweep or the sweep is short, no figure"
end
.endc
.end
