* tsubiasref VREF supply rejection at 100 Hz, and VREF and IREF against supply frequency, word 10000
.include benches/probed.spice
.include benches/sink.spice
.include design/bandgap_core.spice
.include design/bandgap_amplifier.spice
.include design/startup.spice
.include design/converter.spice
.include design/trim_resistor.spice

* supply and pins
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

Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF PG PG PG X X VDDC tsubiasref_probed
Vcore VDD VDDC 0

.control
* KLU, and an operating point from a 200 us power-up from zero
* (a transient operating point with no Newton, gmin or source stepping). Gmin
* stepping on this netlist stalls on branches that end, or takes minutes. In the
* converter loop testbench the power-up gave the same point within 0.003 deg of loop
* phase.
* On KLU, the configurations' solver, a run at typical took 24 s of CPU against 40 s on
* the default solver, with the same rejection to six digits.
optran 0 0 0 0.2u 200u 0
op
let core_ua = i(vcore) * 1e6
echo "core_ua = $&core_ua"
set core_ua = "$&core_ua"
set iref_dc = "$&i(viref)"
ac lin 1 100 100
let psrr_db = -db(v(vref))
if $core_ua > 0.9
  echo "psrr_db = $&psrr_db"
else
  echo "core is off, no figure"
end

* curves for the datasheet: VREF rejection, and IREF's relative change per volt of VDD
if $core_ua > 0.9
  ac dec 10 10 10meg
  let vref_rejection_db = -db(v(vref))
  let iref_percent_per_v = mag(i(viref)) / abs($iref_dc) * 100
  set wr_singlescale
  set wr_vecnames
  wrdata psrr_sweep.txt vref_rejection_db iref_percent_per_v
end
.endc
.end
