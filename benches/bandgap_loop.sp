* tsubiasref bandgap loop gain at word 10000, opened at PG between the OTA output and the core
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
Vt3 T3S 0 0
Vt2 T2S 0 0
Vt1 T1S 0 0
Vt0 T0S 0 0
Rt4 T4S TRIM4 2k
Rt3 T3S TRIM3 2k
Rt2 T2S TRIM2 2k
Rt1 T1S TRIM1 2k
Rt0 T0S TRIM0 2k

* loads
Cvref VREF 0 1p
Viref IREF SINKIN 0
Xsink SINKIN 0 sink

Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF PGA PG PGS X XS VDDC tsubiasref_probed
Vcore VDD VDDC 0
Vpgs PGS PG 0
Vxs X XS 0

* double-injection probe, PG drives the core mirror
Vprobe PG PGA dc 0 ac 1
Iprobe 0 PG dc 0 ac 0

.control
* KLU, and an operating point from a 200 us power-up from zero
* (a transient operating point with no Newton, gmin or source stepping). Gmin
* stepping on this netlist stalls on branches that end, or takes minutes. In the
* converter loop testbench the power-up gave the same point within 0.003 deg of loop
* phase. Its steps are 0.15 us, since at 0.2 us a drawn OTA of the same sizes stalled
* an npn13G2 of the schematic core at fast with 'timestep too small'.
* On KLU, the configurations' solver, a run at typical, 1.14 V, 0 C took 42 s of CPU
* against 50 s on the default solver, and its phase margin moved by 0.004 deg.
optran 0 0 0 0.15u 200u 0
set wr_singlescale
set wr_vecnames
op
let core_ua = i(vcore) * 1e6
echo "core_ua = $&core_ua"
set core_ua = "$&core_ua"

* voltage injection, then current injection
ac dec 40 10 100meg
wrdata loop_pg_v.txt v(pg) v(pga)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 100meg
wrdata loop_pg_i.txt i(vprobe)

* A zero-state run leaves no tables, so the post finds none and fails.
if $core_ua < 0.9
  echo "core is off, tables removed"
  shell rm -f loop_pg_v.txt loop_pg_i.txt
end
.endc
.end
