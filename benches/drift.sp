* tsubiasref VREF drift over 0 to 70 C, box method, word 10000
.include benches/probed.spice
.include benches/sink.spice
.include benches/pacing.spice
.include design/bandgap_core.spice
.include design/bandgap_amplifier.spice
.include design/startup.spice
.include design/converter.spice
.include design/trim_resistor.spice

* supply and pins
* The supply, EN and TRIM4 rise over 10 us in the power-up that finds the operating
* point, and stay at VDD in the DC sweeps.
Vsup SUP 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
Rsup SUP VDD 10
Ven ENS 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
Ren ENS EN 2k
Vt4 T4S 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
Rt4 T4S TRIM4 2k
Rt3 0 TRIM3 2k
Rt2 0 TRIM2 2k
Rt1 0 TRIM1 2k
Rt0 0 TRIM0 2k

* step pacing through the first 100 us of the power-up (benches/pacing.spice)
Xpace 0 pacing t_on=0 t_off=100u

* loads
Cvref VREF 0 1p
Viref IREF SINKIN 0
Xsink SINKIN 0 sink

* the start-up's pin is joined through a probe to read its current into PG
Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF PGA PG PGS X XS VDDC tsubiasref_probed
Vcore VDD VDDC 0
Vpga PGA PG 0
Vpgs PGS PG 0
Vxs X XS 0

* operating point guesses
* The control section sets these from the power-up before the sweeps; the values here
* are never used. HOLD, between two PMOS that are both off, settles over milliseconds
* and is left out.
.param g_vref=0 g_x=0 g_pg=0 g_va=0 g_vb=0 g_iref=0
+ g_sink_cas=0 g_sink_bmid=0 g_sink_mid=0 g_sink_omid=0
+ g_detect=0 g_diode=0 g_kick=0 g_mirror=0 g_enb=0 g_eni=0 g_env=0 g_rel=0
+ g_gate0=0 g_gate1=0 g_gate2=0 g_gate3=0 g_gate4=0
+ g_trim0_b=0 g_trim1_b=0 g_trim2_b=0 g_trim3_b=0 g_trim4_b=0
+ g_vdrv=0 g_t16=0 g_t8=0 g_t4=0 g_t2=0 g_t1=0
+ g_conv_bias=0 g_conv_gate=0 g_conv_mirror=0 g_stack1=0 g_stack2=0 g_stack3=0
+ g_conv_tail=0 g_fold1=0 g_fold2=0 g_casn=0 g_cstack1=0 g_cstack2=0 g_cstack3=0
+ g_casp=0 g_sp=0 g_sc=0 g_amp_bias=0 g_amp_load=0 g_amp_tail=0 g_vc=0
.nodeset v(vref)={g_vref} v(x)={g_x} v(pg)={g_pg} v(xdut.va)={g_va} v(xdut.vb)={g_vb}
+ v(iref)={g_iref} v(xsink.cas)={g_sink_cas} v(xsink.bmid)={g_sink_bmid}
+ v(xsink.mid)={g_sink_mid} v(xsink.omid)={g_sink_omid}
+ v(xdut.xstart.detect)={g_detect} v(xdut.xstart.diode)={g_diode}
+ v(xdut.xstart.kick)={g_kick} v(xdut.xstart.mirror)={g_mirror}
+ v(xdut.xstart.enb)={g_enb} v(xdut.xstart.eni)={g_eni} v(xdut.xstart.env)={g_env}
+ v(xdut.rel)={g_rel}
+ v(xdut.xtrim.gate0)={g_gate0} v(xdut.xtrim.gate1)={g_gate1} v(xdut.xtrim.gate2)={g_gate2}
+ v(xdut.xtrim.gate3)={g_gate3} v(xdut.xtrim.gate4)={g_gate4}
+ v(xdut.xtrim.trim0_b)={g_trim0_b} v(xdut.xtrim.trim1_b)={g_trim1_b}
+ v(xdut.xtrim.trim2_b)={g_trim2_b} v(xdut.xtrim.trim3_b)={g_trim3_b}
+ v(xdut.xtrim.trim4_b)={g_trim4_b} v(xdut.xtrim.vdrv)={g_vdrv}
+ v(xdut.xtrim.t16)={g_t16} v(xdut.xtrim.t8)={g_t8} v(xdut.xtrim.t4)={g_t4}
+ v(xdut.xtrim.t2)={g_t2} v(xdut.xtrim.t1)={g_t1}
+ v(xdut.xconv.bias)={g_conv_bias} v(xdut.xconv.gate)={g_conv_gate}
+ v(xdut.xconv.mirror)={g_conv_mirror} v(xdut.xconv.stack1)={g_stack1}
+ v(xdut.xconv.stack2)={g_stack2} v(xdut.xconv.stack3)={g_stack3}
+ v(xdut.xconv.tail)={g_conv_tail} v(xdut.xconv.fold1)={g_fold1} v(xdut.xconv.fold2)={g_fold2}
+ v(xdut.xconv.casn)={g_casn} v(xdut.xconv.cstack1)={g_cstack1} v(xdut.xconv.cstack2)={g_cstack2}
+ v(xdut.xconv.cstack3)={g_cstack3} v(xdut.xconv.casp)={g_casp} v(xdut.xconv.sp)={g_sp}
+ v(xdut.xconv.sc)={g_sc}
+ v(xdut.xamp.bias)={g_amp_bias} v(xdut.xamp.load)={g_amp_load} v(xdut.xamp.tail)={g_amp_tail}
+ v(xdut.xcore.vc)={g_vc}

.control
* operating point at 27 C from a power-up
* The first point of a DC sweep is a fresh operating point, which ngspice's gmin
* stepping does not find for every sample of this netlist. A power-up transient
* (with the default solver, which does not stall on it as KLU can) reaches it
* instead. Its end values become the guesses, and the reset circuit starts the
* sweeps from them.
set guesses = ( vref g_vref x g_x pg g_pg xdut.va g_va xdut.vb g_vb iref g_iref
+ xsink.cas g_sink_cas xsink.bmid g_sink_bmid xsink.mid g_sink_mid xsink.omid g_sink_omid
+ xdut.xstart.detect g_detect xdut.xstart.diode g_diode
+ xdut.xstart.kick g_kick xdut.xstart.mirror g_mirror
+ xdut.xstart.enb g_enb xdut.xstart.eni g_eni xdut.xstart.env g_env xdut.rel g_rel
+ xdut.xtrim.gate0 g_gate0 xdut.xtrim.gate1 g_gate1 xdut.xtrim.gate2 g_gate2
+ xdut.xtrim.gate3 g_gate3 xdut.xtrim.gate4 g_gate4
+ xdut.xtrim.trim0_b g_trim0_b xdut.xtrim.trim1_b g_trim1_b xdut.xtrim.trim2_b g_trim2_b
+ xdut.xtrim.trim3_b g_trim3_b xdut.xtrim.trim4_b g_trim4_b xdut.xtrim.vdrv g_vdrv
+ xdut.xtrim.t16 g_t16 xdut.xtrim.t8 g_t8 xdut.xtrim.t4 g_t4 xdut.xtrim.t2 g_t2
+ xdut.xtrim.t1 g_t1 xdut.xconv.bias g_conv_bias xdut.xconv.gate g_conv_gate
+ xdut.xconv.mirror g_conv_mirror xdut.xconv.stack1 g_stack1 xdut.xconv.stack2 g_stack2
+ xdut.xconv.stack3 g_stack3 xdut.xconv.tail g_conv_tail xdut.xconv.fold1 g_fold1
+ xdut.xconv.fold2 g_fold2 xdut.xconv.casn g_casn xdut.xconv.cstack1 g_cstack1
+ xdut.xconv.cstack2 g_cstack2 xdut.xconv.cstack3 g_cstack3 xdut.xconv.casp g_casp
+ xdut.xconv.sp g_sp xdut.xconv.sc g_sc
+ xdut.xamp.bias g_amp_bias xdut.xamp.load g_amp_load xdut.xamp.tail g_amp_tail
+ xdut.xcore.vc g_vc )
option temp = 27
option sparse
* Steps longer than 0.25 us stall an npn13G2 as the start-up kick releases, as in the
* function testbench. The pacing capacitors hold them to 0.24 us through the first
* 100 us, while the core starts (within 60 us at the slow end), and the rest of the
* power-up takes steps of up to 1 us.
tran 0.5u 200u 0 1u uic
let last = length(time) - 1
set pending = 0
foreach word $guesses
  if $pending = 0
    let guess = v($word)[last]
    set pending = 1
  else
    alterparam $word = $&guess
    set pending = 0
  end
end
reset
option klu

* Both halves start at 27 C and step outwards, so every point starts from the
* solution before it.
dc temp 27 0 -1
let cold_core = i(vcore)
let cold_vref = v(vref)
let cold_points = length(cold_vref)
set cold = "$curplot"
dc temp 27 70 1
let core = i(vcore)
let points = length(v(vref)) + {$cold}.cold_points
let core_min_ua = min(vecmin(core), vecmin({$cold}.cold_core)) * 1e6
let vmax = max(vecmax(v(vref)), vecmax({$cold}.cold_vref))
let vmin = min(vecmin(v(vref)), vecmin({$cold}.cold_vref))
let vnom = v(vref)[0]
let tc_ppm = (vmax - vmin) / (vnom * 70) * 1e6
let pg_leak_na = i(vpgs)[43] * 1e9
let vref_27_mv = vnom * 1e3
echo "core_min_ua = $&core_min_ua"
echo "vref_27_mv = $&vref_27_mv"
echo "startup_pg_70c_na = $&pg_leak_na"

* A zero-state point anywhere in the sweep, or a short sweep, voids the figure.
if core_min_ua > 0.9 & points = 72
  echo "tc_ppm = $&tc_ppm"
  set wr_singlescale
  set wr_vecnames
  wrdata drift_hot.txt v(vref)
  setplot $cold
  wrdata drift_cold.txt v(vref)
else
  echo "core is off in the sweep or the sweep is short, no figure"
end
.endc
.end
