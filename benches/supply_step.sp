* tsubiasref supply step 1.14 to 1.32 V and back, 1 us edges, word 10000
.include benches/probed.spice
.include benches/sink.spice
.include design/bandgap_core.spice
.include design/bandgap_amplifier.spice
.include design/startup.spice
.include design/converter.spice
.include design/trim_resistor.spice

* supply and pins
* The operating point is taken at 1.14 V. The supply rises at 20 us and falls at
* 120 us, and benches/measure.py takes the settled values at the ends of the plateaus.
Vsup SUP 0 pwl(0 1.14 20u 1.14 21u 1.32 120u 1.32 121u 1.14 220u 1.14)
Rsup SUP VDD 10
Ben ENS 0 V = v(sup)
Ren ENS EN 2k
Bt4 T4S 0 V = v(sup)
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
* KLU, and an operating point from a 200 us power-up from zero
* (a transient operating point with no Newton, gmin or source stepping). Gmin
* stepping on this netlist stalls on branches that end, or takes minutes. In the
* converter loop testbench the power-up gave the same point within 0.003 deg of loop
* phase.
* On KLU, the configurations' solver, a run at typical, 0 C took 27.5 s of CPU against
* 33.6 s on the default solver, and every figure moved by less than 1e-4 us or percent point.
* The power-up takes steps of up to 1 us. Against 0.2 us steps every figure moved by
* at most 1e-4 us or percent point at slow and fast at every end.
optran 0 0 0 1u 200u 0
set wr_singlescale
set wr_vecnames
save i(viref) v(vref) i(vcore)
tran 0.1u 220u 0 0.1u
let core = i(vcore)
let core_min_ua = vecmin(core) * 1e6
echo "core_min_ua = $&core_min_ua"

* A zero-state run writes no wave, so the post finds none and fails.
if core_min_ua > 0.9
  wrdata supply_step_iref.txt i(viref)
  wrdata supply_step_vref.txt v(vref)
else
  echo "core is off, no wave"
end
.endc
.end
