* tsubiasref model bench: IREF at all 32 words on transistors, into the cascoded sink
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/probed.spice
.include $ROOT/benches/sink.spice

* supply and pins
* VCODE holds the trim word as a number (0 to 31), so one DC sweep steps the word.
Vcode CODE 0 0
Vsup SUP 0 $VDD
Rsup SUP VDD 10
Ren SUP EN 2k
Bt4 T4S 0 V = $VDD * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
Bt3 T3S 0 V = $VDD * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
Bt2 T2S 0 V = $VDD * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
Bt1 T1S 0 V = $VDD * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
Bt0 T0S 0 V = $VDD * (floor(v(code)) - 2 * floor(v(code) / 2))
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

* The 100 TOhm shunt keeps gmin stepping clear of singular matrices at the resistor
* strings' inner nodes, as in the trim testbench.
.option rshunt=1e14
.nodeset v(vref)=0.6 v(xdut.va)=0.6 v(xdut.vb)=0.6 v(x)=0.6

.control
* The default solver with noopiter: KLU's gmin stepping lost this operating point at
* the slow corner, and the plain Newton start always fails on this netlist.
option sparse noopiter
set wr_singlescale
set wr_vecnames
dc vcode 0 31 1
wrdata words.txt i(viref) i(vcore) v(vref)
.endc
.end
