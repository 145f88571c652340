* tsubiasref EN rise and fall at word 10000: wake and stop times, current with EN low
.include benches/probed.spice
.include benches/sink.spice
.include design/bandgap_core.spice
.include design/bandgap_amplifier.spice
.include design/startup.spice
.include design/converter.spice
.include design/trim_resistor.spice

* supply and pins
* EN rises at 20 us and falls at 420 us, with 1 ns edges. benches/measure.py holds
* the same times.
Vsup SUP 0 {vdd}
Rsup SUP VDD 10
Ven ENS 0 pwl(0 0 20u 0 20.001u {vdd} 420u {vdd} 420.001u 0)
Ren ENS EN 2k
Rt4 SUP TRIM4 2k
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
* The default solver, and an operating point from a 200 us power-up from zero
* (a transient operating point with no Newton, gmin or source stepping). Gmin
* stepping on this netlist stalls on branches that end, or takes minutes. In the
* converter loop testbench the power-up gave the same point within 0.003 deg of loop
* phase.
option sparse
optran 0 0 0 0.2u 200u 0
set wr_singlescale
set wr_vecnames
save v(vref) i(viref) i(vsup) i(ven) i(vcore)
tran 0.5u 520u 0 1u
wrdata enable.txt v(vref) i(viref) i(vsup) i(ven) i(vcore)
.endc
.end
