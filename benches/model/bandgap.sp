* tsubiasref model bench: bandgap alone, VREF against temperature and supply
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and enable
Vsup SUP 0 $VDD
Rsup SUP VDD 10
Ren SUP EN 2k

* core, amplifier and start-up as in the top level
Xcore VDDC 0 PG VA VB VREF bandgap_core
Vcore VDD VDDC 0
Xamp VDD 0 VB VA PG bandgap_amplifier
Xstart VDD 0 EN VREF PG REL startup

* the converter's input and the wires of the top level
Cvref VREF 0 1p
Cw_pg PG 0 4f
Cw_va VA 0 2f
Cw_vb VB 0 2f
Cw_en EN 0 3f

* The start-up's EN buffer, release ramp and kick sit at the rails in operation. Without
* their guesses the operating point at the slow corner failed, and at typical once the
* ramp source changed size (singular matrix inside an rhigh unit of the core).
.nodeset v(pg)={$VDD-0.48} v(vref)=0.6 v(va)=0.6 v(vb)=0.6 v(xcore.vc)=0.49
+ v(xstart.detect)=0 v(xstart.enb)=0 v(xstart.eni)={$VDD} v(xstart.env)={$VDD} v(rel)={$VDD}
+ v(xstart.diode)=0 v(xstart.mirror)=0 v(xstart.hold)={$VDD} v(xstart.kick)={$VDD}

.control
set wr_singlescale
set wr_vecnames

* temperature from the operating point outwards, then supply
dc temp $TEMP 0 -3
wrdata bandgap_cold.txt v(vref) i(vcore)
dc temp $TEMP 70 4
wrdata bandgap_hot.txt v(vref) i(vcore)
option temp = $TEMP
dc vsup $VDD 1.14 -0.02
wrdata bandgap_low.txt v(vref) i(vcore)
dc vsup $VDD 1.32 0.02
wrdata bandgap_high.txt v(vref) i(vcore)
.endc
.end
