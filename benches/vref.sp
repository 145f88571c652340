* tsubiasref VREF and IREF at the operating point after a power-up, word 10000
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

Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF PG PG PG X X VDDC tsubiasref_probed
Vcore VDD VDDC 0

.control
* KLU, and the operating point from a 200 us power-up from zero (a
* transient operating point with no Newton, gmin or source stepping), as in the supply
* rejection testbench.
* On KLU, the configurations' solver, sample 1 at typical took 8 s of CPU against 14 s
* on the default solver, with the same VREF and IREF to six digits.
* The power-up takes steps of up to 1 us. Against 0.2 us steps the 100 samples of the
* mismatch row gave the same bounds (585.61 to 614.69 mV) at typical, and a sample takes
* about a third less CPU time.
optran 0 0 0 1u 200u 0
op
let core_ua = i(vcore) * 1e6
echo "core_ua = $&core_ua"

* A zero-state point prints no figure.
if core_ua > 0.9
  let vref_mv = v(vref) * 1e3
  let iref_na = i(viref) * 1e9
  echo "vref_mv = $&vref_mv"
  echo "iref_na = $&iref_na"
else
  echo "core is off, no figures"
end
.endc
.end
