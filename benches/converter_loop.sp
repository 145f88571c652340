* tsubiasref converter loop gain at words 00000, 10000 and 11111, opened between X and XS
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
Vt4 T4S 0 0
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

.csparam supply = {vdd}

Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF PGA PG PGS X XS VDDC tsubiasref_probed
Vcore VDD VDDC 0
Vpga PGA PG 0
Vpgs PGS PG 0

* double-injection probe, XS drives the first stage
Vprobe XS X dc 0 ac 1
Iprobe 0 XS dc 0 ac 0

.control
* KLU, and an operating point from a power-up from zero
* (a transient operating point with no Newton, gmin or source stepping). Gmin
* stepping on this netlist stalls on branches that end, or takes minutes. IREF settles
* within 1% by 88 us after the supply at slow, and a 150 us power-up gives the phase
* margins of a 200 us one within 0.001 deg at every corner and end. A 100 us power-up
* gives those of a 150 us one within 0.05 deg at every corner and end, in this
* configuration and the converter's own, so the power-up lasts 100 us. Each ac analysis
* powers up again, so the operating points are read after the first one instead of
* after an op of their own, which saves a third of the run. Its steps are 0.15 us, since
* at 0.2 us the power-up stalled an npn13G2 of the schematic core at fast, 1.32 V, 70 C
* once the OTA and the start-up had lost their wire estimates.
* On KLU, the configurations' solver, a run at typical, 1.14 V, 0 C took 60 s of CPU
* against 81 s on the default solver, and its phase margins moved by at most 0.04 deg.
optran 0 0 0 0.15u 100u 0
set wr_singlescale
set wr_vecnames
set core_off = 0
set supply = "$&supply"

* An extracted converter numbers its devices afresh and splits the matched ones into
* fingers, so the devices whose operating points are read below are found by their nets.
* The core current is the sum of the mirror branches, read the same way. A block that the
* configuration does not list is a schematic in the deck itself.
shell python3 $ROOT/benches/device_names.py cells.spice:run.sp converter probes.sp pass=GATE:SP:VDD copy=GATE:SC:VDD load=MIRROR:GATE:VDD cascode=CASN:GATE:FOLD2 pullup=EN:GATE:VDD
source probes.sp
shell python3 $ROOT/benches/device_names.py cells.spice:run.sp bandgap_core core_probes.sp branch_a=PG:VA:VDD branch_b=PG:VB:VDD branch_ref=PG:VREF:VDD
source core_probes.sp

foreach word 00000 10000 11111
  if $word = 0
    alter vt4 dc = 0
    alter vt3 dc = 0
    alter vt2 dc = 0
    alter vt1 dc = 0
    alter vt0 dc = 0
  end
  if $word = 10000
    alter vt4 dc = $supply
  end
  if $word = 11111
    alter vt3 dc = $supply
    alter vt2 dc = $supply
    alter vt1 dc = $supply
    alter vt0 dc = $supply
  end

  * voltage injection, then current injection
  * The sweep starts at 0.1 Hz, because the cascoded first stage puts the dominant pole
  * near 10 Hz at slow and 0 C.
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 0.1 100meg
  wrdata loop_{$word}_v.txt v(xs) v(x)

  * operating point of the pass device, its gate node and the cascode that Cc feeds
  * C1 is estimated from the device capacitances on the pass gate, overlaps included,
  * without wiring. gmc is the conductance into the source of XK2.
  let core = 0
  foreach dev $branch_a $branch_b $branch_ref
    let core = core + abs(@n.xdut.xcore.{$dev}.nsg13_lv_pmos[ids])
  end
  if core < 0.9e-6
    set core_off = 1
  end
  let gm2 = 0
  let c1 = 0
  let gmc = 0
  foreach dev $pass
    let gm2 = gm2 + @n.xdut.xconv.{$dev}.nsg13_lv_pmos[gm]
  end
  foreach dev $pass $copy
    let c1 = c1 + @n.xdut.xconv.{$dev}.nsg13_lv_pmos[cgg]
    let c1 = c1 + @n.xdut.xconv.{$dev}.nsg13_lv_pmos[cgsol] + @n.xdut.xconv.{$dev}.nsg13_lv_pmos[cgdol]
  end
  foreach dev $load $pullup
    let c1 = c1 + @n.xdut.xconv.{$dev}.nsg13_lv_pmos[cdd]
  end
  foreach dev $cascode
    let c1 = c1 + @n.xdut.xconv.{$dev}.nsg13_lv_nmos[cdd]
    let gmc = gmc + @n.xdut.xconv.{$dev}.nsg13_lv_nmos[gm] + @n.xdut.xconv.{$dev}.nsg13_lv_nmos[gmb]
  end
  let gm2_us = gm2 * 1e6
  let c1_pf = c1 * 1e12
  let gmc_us = gmc * 1e6
  let core_ua = core * 1e6
  echo "gm2_us_$word = $&gm2_us"
  echo "c1_pf_$word = $&c1_pf"
  echo "gmc_us_$word = $&gmc_us"
  echo "core_ua_$word = $&core_ua"

  * The second ac analysis powers up on its own, so its core current is checked too.
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 0.1 100meg
  wrdata loop_{$word}_i.txt i(vprobe)
  let core = 0
  foreach dev $branch_a $branch_b $branch_ref
    let core = core + abs(@n.xdut.xcore.{$dev}.nsg13_lv_pmos[ids])
  end
  if core < 0.9e-6
    set core_off = 1
  end
end

* A zero-state run leaves no tables, so the post finds none and fails.
if $core_off = 1
  echo "core is off at some word, tables removed"
  shell rm -f loop_*_v.txt loop_*_i.txt
end
.endc
.end
