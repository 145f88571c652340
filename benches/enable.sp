* tsubiasref EN low for 1 ms and for 2 us at word 10000: wake-up, stop, currents with EN low
.include benches/probed.spice
.include benches/sink.spice
.include benches/pacing.spice
.include design/bandgap_core.spice
.include design/bandgap_amplifier.spice
.include design/startup.spice
.include design/converter.spice
.include design/trim_resistor.spice

* supply and pins
* EN falls at 10 us, rises at 1010 us, falls at 1210 us and rises at 1212 us, with 1 ns
* edges. benches/measure.py holds the same times. While EN is low for 1 ms the word
* goes to 01111 from 300 to 600 us, so the currents with EN low are read at both words.
Vsup SUP 0 {vdd}
Rsup SUP VDD 10
Ven ENS 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 1010u 0 1010.001u {vdd} 1210u {vdd} 1210.001u 0 1212u 0 1212.001u {vdd})
Ren ENS EN 2k
Vt4 T4S 0 pwl(0 {vdd} 300u {vdd} 300.001u 0 600u 0 600.001u {vdd})
Rt4 T4S TRIM4 2k
Vt3 T3S 0 pwl(0 0 300u 0 300.001u {vdd} 600u {vdd} 600.001u 0)
Rt3 T3S TRIM3 2k
Rt2 T3S TRIM2 2k
Rt1 T3S TRIM1 2k
Rt0 T3S TRIM0 2k

* step pacing after each EN edge (benches/pacing.spice): through the EN fall and the stop
* (10 to 40 us), from the first rise through both wake-ups (1010 to 1150 us, where the
* slowest wake-up ends by 1110 us), and from just before the second fall to 150 us after
* the second rise (1205 to 1362 us)
Xpace1 0 pacing t_on=10u t_off=40u
Xpace2 0 pacing t_on=1010u t_off=1150u
Xpace3 0 pacing t_on=1205u t_off=1362u

* loads
Cvref VREF 0 1p
Viref IREF SINKIN 0
Xsink SINKIN 0 sink

Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF PG PG PG X X VDDC tsubiasref_probed
Vcore VDD VDDC 0

.control
* KLU, and an operating point from a 200 us power-up from zero (a transient operating
* point with no Newton, gmin or source stepping), with EN high. With the deck of commit
* 4262eb9, KLU took 45 s where the default solver took 66 s at typical, and every figure
* moved by less than 0.01 us, 0.001 percent point or 0.001 nA.
* The power-up takes steps of up to 1 us. Against 0.2 us steps every figure moved by
* at most 0.002 us, 0.002 percent point or 0.001 nA at every corner and end.
optran 0 0 0 1u 200u 0
set wr_singlescale
set wr_vecnames
save v(vref) i(viref) i(vsup) i(ven) i(vcore)
* Steps were held to 0.25 us through the whole run: at 0.5 us an npn13G2 of the core
* stopped with 'timestep too small' 25 us after the second rise, with the trim fault
* planted. The pacing capacitors now hold them to 0.24 us where the circuit moves, and
* the rest of the run, with EN low or the outputs settled, takes steps of up to 1 us.
* Each word change with EN low puts a breakpoint at its 1 ns edges, which starts the
* steps after it small.
tran 0.5u 1412u 0 1u

* The core must run before each fall and at the end. A zero-state run writes no
* table, so the post finds none and fails.
let core = i(vcore)
meas tran core_first min core from=2u to=10u
meas tran core_second min core from=1190u to=1210u
meas tran core_end min core from=1392u to=1412u
let core_min_ua = min(core_first, min(core_second, core_end)) * 1e6
echo "core_min_ua = $&core_min_ua"
if core_min_ua > 0.9
  wrdata enable.txt v(vref) i(viref) i(vsup) i(ven) i(vcore)
else
  echo "core is off, no table"
end
.endc
.end
