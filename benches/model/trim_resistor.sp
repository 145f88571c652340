* tsubiasref model bench: trim resistor alone, unit and switch resistances
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and pins
* X is held at the bandgap's VREF, and the word is set by altering the pin sources.
Vsup SUP 0 $VDD
Rsup SUP VDD 10
Vx XF 0 $VREF_V
Vprobe XF X 0
Vt4 T4S 0 $VDD
Vt3 T3S 0 0
Vt2 T2S 0 0
Vt1 T1S 0 0
Vt0 T0S 0 0
Rt4 T4S TRIM4 2k
Rt3 T3S TRIM3 2k
Rt2 T2S TRIM2 2k
Rt1 T1S TRIM1 2k
Rt0 T0S TRIM0 2k

Xtrim VDD 0 X TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_resistor


.control
set wr_singlescale
set wr_vecnames

* fixed string at word 10000, from the operating point outwards in temperature
dc temp $TEMP 0 -3
wrdata trim_cold.txt v(x) v(xtrim.t16) i(vprobe)
dc temp $TEMP 70 4
wrdata trim_hot.txt v(x) v(xtrim.t16) i(vprobe)

* every switch closed at word 11111
option temp = $TEMP
alter vt3 dc = $VDD
alter vt2 dc = $VDD
alter vt1 dc = $VDD
alter vt0 dc = $VDD
op
let current = i(vprobe)
let switch4_ohm = (v(xtrim.t16) - v(xtrim.t8)) / current
let switch3_ohm = (v(xtrim.t8) - v(xtrim.t4)) / current
let switch2_ohm = (v(xtrim.t4) - v(xtrim.t2)) / current
let switch1_ohm = (v(xtrim.t2) - v(xtrim.t1)) / current
let switch0_ohm = v(xtrim.t1) / current
echo "switch4_ohm = $&switch4_ohm"
echo "switch3_ohm = $&switch3_ohm"
echo "switch2_ohm = $&switch2_ohm"
echo "switch1_ohm = $&switch1_ohm"
echo "switch0_ohm = $&switch0_ohm"
.endc
.end
