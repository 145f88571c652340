* tsubiasref VREF and IREF noise density at word 10000
.include benches/probed.spice
.include benches/sink.spice
.include design/bandgap_core.spice
.include design/bandgap_amplifier.spice
.include design/startup.spice
.include design/converter.spice
.include design/trim_resistor.spice

* supply and pins
* ngspice's noise analysis stops unless its input source has an AC value, although
* only the output noise is read here.
Vsup SUP 0 dc {vdd} ac 1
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

* IREF noise sense
* ngspice's .noise takes only a node voltage as its output, so a CCVS of 1 V/A turns
* the current through the sink's probe into a voltage on a node of its own. It is
* noiseless, loads nothing and leaves the circuit as it is.
Hiref ISENSE 0 Viref 1

Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF PG PG PG X X VDDC tsubiasref_probed
Vcore VDD VDDC 0

.control
* KLU breaks .noise, so this testbench keeps the default solver. The operating point
* comes from a 200 us power-up from zero (a transient operating point with no Newton,
* gmin or source stepping), because gmin stepping on this netlist stalls on branches
* that end, or takes minutes.
option sparse
optran 0 0 0 0.2u 200u 0
set wr_singlescale
set wr_vecnames
op
let core_ua = i(vcore) * 1e6
echo "core_ua = $&core_ua"
set core_ua = "$&core_ua"

* A zero-state run prints no figure and writes no spectrum.
* Vectors stay in the plot that made them, so each figure is printed at once.
if $core_ua > 0.9
  * Spectra run 0.1 Hz to 100 kHz at 20 points a decade, so 100 Hz is point 60 and
  * 10 kHz point 100. After each noise run the current plot is the integrated one,
  * and the densities are in the plot before it.
  noise v(vref) vsup dec 20 0.1 100k
  setplot previous
  let grid_error = abs(frequency[60] / 100 - 1) + abs(frequency[100] / 10k - 1)
  set grid_error = "$&grid_error"
  let vref_density = onoise_spectrum
  wrdata noise_vref.txt vref_density
  if $grid_error < 1e-6
    let vref_noise_100hz_nv = vref_density[60] * 1e9
    let vref_noise_10khz_nv = vref_density[100] * 1e9
    echo "vref_noise_100hz_nv = $&vref_noise_100hz_nv"
    echo "vref_noise_10khz_nv = $&vref_noise_10khz_nv"
  else
    echo "frequency grid misses 100 Hz or 10 kHz, no density figures"
  end

  noise v(isense) vsup dec 20 0.1 100k
  setplot previous
  let iref_density = onoise_spectrum
  wrdata noise_iref.txt iref_density
  if $grid_error < 1e-6
    let iref_noise_100hz_fa = iref_density[60] * 1e15
    let iref_noise_10khz_fa = iref_density[100] * 1e15
    echo "iref_noise_100hz_fa = $&iref_noise_100hz_fa"
    echo "iref_noise_10khz_fa = $&iref_noise_10khz_fa"
  end

  * integrated over 0.1 to 10 Hz
  noise v(vref) vsup dec 20 0.1 10
  let vref_noise_uv = onoise_total * 1e6
  echo "vref_noise_uv = $&vref_noise_uv"
else
  echo "core is off, no figures"
end
.endc
.end
