* tsubiasref model bench: converter at word 10000, copy ratio and offset
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/sink.spice

* supply and pins
Vsup SUP 0 $VDD
Rsup SUP VDD 10
Ren SUP EN 2k
Rt4 SUP TRIM4 2k
Rt3 0 TRIM3 2k
Rt2 0 TRIM2 2k
Rt1 0 TRIM1 2k
Rt0 0 TRIM0 2k

* the top level, with a probe between the pass device and the trim resistor
* The sense input XS stays on the resistor's side, as X does in the top level.
Xcore VDDC 0 PG VA VB VREF bandgap_core
Vcore VDD VDDC 0
Xamp VDD 0 VB VA PG bandgap_amplifier
Xstart VDD 0 EN VREF PG REL startup
Xconv VDD 0 EN VREF XP XR PG IREF REL converter
Vpass XP XR 0
Xtrim VDD 0 XR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_resistor

* loads and wires
Cvref VREF 0 1p
Viref IREF SINKIN 0
Xsink SINKIN 0 sink
Cw_pg PG 0 4f
Cw_va VA 0 2f
Cw_vb VB 0 2f
Cw_vref VREF 0 5f
Cw_x XR 0 3f
Cw_en EN 0 3f
Cw_iref IREF 0 3f

.control
* The default solver, and the operating point from a 200 us power-up from zero (a
* transient operating point with no Newton, gmin or source stepping), as in the
* loop testbenches. Gmin stepping from nodesets lost this point at fast with a
* wrong trim segment.
option sparse
optran 0 0 0 0.2u 200u 0
op
let core_ua = i(vcore) * 1e6
let copy_ratio = i(viref) / i(vpass)
let offset_v = v(xr) - v(vref)
echo "core_ua = $&core_ua"
echo "copy_ratio = $&copy_ratio"
echo "offset_v = $&offset_v"
.endc
.end
