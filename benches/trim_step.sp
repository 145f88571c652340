* tsubiasref trim step from 10000 to 01111 with 1 ns bit edges at 20 us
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
Vt4 T4S 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
Vt3 T3S 0 pwl(0 0 20u 0 20.001u {vdd})
Vt2 T2S 0 pwl(0 0 20u 0 20.001u {vdd})
Vt1 T1S 0 pwl(0 0 20u 0 20.001u {vdd})
Vt0 T0S 0 pwl(0 0 20u 0 20.001u {vdd})
Rt4 T4S TRIM4 2k
Rt3 T3S TRIM3 2k
Rt2 T2S TRIM2 2k
Rt1 T1S TRIM1 2k
Rt0 T0S TRIM0 2k

* loads
Cvref VREF 0 1p
Viref IREF SINKIN 0
Xsink SINKIN 0 sink

Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF PG PG PG X X VDDC tsubiasref_probed
Vcore VDD VDDC 0

.control
* KLU, and an operating point from a 200 us power-up from zero
* (a transient operating point with no Newton, gmin or source stepping). Gmin
* stepping on this netlist stalls on branches that end, or takes minutes. In the
* converter loop testbench the power-up gave the same point within 0.003 deg of loop
* phase.
* On KLU, the configurations' solver, a run at typical, 1.14 V, 0 C took 20 s of CPU
* against 23.5 s on the default solver, with the same settling time and peak to five digits.
* The power-up takes steps of up to 1 us. Against 0.2 us steps every figure moved by
* less than 1e-4 us or percent point at slow and fast at every end.
optran 0 0 0 1u 200u 0
set wr_singlescale
set wr_vecnames
save i(viref) i(vcore)
tran 5n 170u 0 0.2u
let core = i(vcore)
let core_min_ua = vecmin(core) * 1e6
echo "core_min_ua = $&core_min_ua"

* A zero-state run writes no wave, so the post finds none and fails.
if core_min_ua > 0.9
  wrdata trim_step_iref.txt i(viref)
else
  echo "core is off, no wave"
end
.endc
.end
