* tsubiasref trim: word chosen at 27 C and 1.2 V, then IREF error at the supply and temperature ends
.include benches/probed.spice
.include benches/sink.spice
.include design/bandgap_core.spice
.include design/bandgap_amplifier.spice
.include design/startup.spice
.include design/converter.spice
.include design/trim_resistor.spice

* supply and pins
* The pins follow the supply, and VCODE holds the trim word as a number (0 to 31),
* so one alter sets the whole word. The supply runs from 1.2 V at 27 C to VEND at
* TEND along a temperature sweep, so each supply and temperature end is reached
* from the 27 C, 1.2 V solution in small steps.
Vcode CODE 0 0
Vend VEND 0 1.2
Vtend TEND 0 70
Bsup SUP 0 V = 1.2 + (v(vend) - 1.2) * (temper - 27) / (v(tend) - 27)
Rsup SUP VDD 10
Ben ENS 0 V = v(sup)
Bt4 T4S 0 V = v(sup) * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
Bt3 T3S 0 V = v(sup) * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
Bt2 T2S 0 V = v(sup) * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
Bt1 T1S 0 V = v(sup) * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
Bt0 T0S 0 V = v(sup) * (floor(v(code)) - 2 * floor(v(code) / 2))
Ren ENS EN 2k
Rt4 T4S TRIM4 2k
Rt3 T3S TRIM3 2k
Rt2 T2S TRIM2 2k
Rt1 T1S TRIM1 2k
Rt0 T0S TRIM0 2k

* loads
* One die serves both cases: IREF goes into the cascoded sink, or is held at
* VDD - 0.3 V once Rtop drops from 1 TOhm to 1 Ohm. The sink then draws its current
* from Btop, and Viref still reads the copy's output alone.
Cvref VREF 0 1p
Viref IREF LOAD 0
Rsink LOAD SINKIN 1
Xsink SINKIN 0 sink
Rtop LOAD TOP 1e12
Btop TOP 0 V = v(sup) - 0.3

.csparam corner_vdd = {vdd}

Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF PG PG PG X X VDDC tsubiasref_probed
Vcore VDD VDDC 0

* Without a guess the operating point can fail to converge, so VREF, VA, VB and X
* get one. PG gets none, because it follows the supply, which the testbench moves.
* A 100 TOhm shunt on every node keeps gmin stepping clear of singular matrices at
* the resistor strings' inner nodes, and it moves IREF by under 0.01%.
.option rshunt=1e14
.nodeset v(vref)=0.6 v(xdut.va)=0.6 v(xdut.vb)=0.6 v(x)=0.6

.control
set target = 250e-9
set core_off = 0

* word search at 27 C and 1.2 V into the sink
* One DC sweep steps VCODE through all 32 words, each from the solution of the word
* before, which costs less than a fresh operating point for each word of a search.
option temp = 27
dc vcode 0 31 1
let core_min = vecmin(i(vcore))
if core_min < 0.9e-6
  set core_off = 1
end
if length(i(viref)) <> 32
  set core_off = 1
end
let error_words = abs(i(viref) - $target)
let code = 0
let word = 1
while word < 32
  if error_words[word] < error_words[code]
    let code = word
  end
  let word = word + 1
end
set code = "$&code"
let iref_chosen = i(viref)[$code]
echo "chosen word $code: iref $&iref_chosen A, core min $&core_min A"

* span from the resistance at words 00000, 10000 and 11111
* The trim resistance is taken as V(X) over IREF, the 1:1 copy of the current in it.
let rx = v(x) / i(viref)
let span_up = (rx[0] / rx[16] - 1) * 100
let span_down = (1 - rx[31] / rx[16]) * 100
set span_up = "$&span_up"
set span_down = "$&span_down"

* chosen word at the supply and temperature ends, into the sink (load 0), then held
* at VDD - 0.3 V (load 1)
* The corner's own supply joins the two ends where it lies between them (typical).
set corner_vdd = "$&corner_vdd"
set supplies = ( 1.14 1.32 )
if $corner_vdd > 1.15 & $corner_vdd < 1.31
  set supplies = ( 1.14 $corner_vdd 1.32 )
end
alter vcode dc = $code
set errors = ( )
foreach load 0 1
  if $load = 1
    alter rtop = 1
  end
  foreach supply $supplies
    alter vend dc = $supply
    foreach celsius 0 70
      alter vtend dc = $celsius
      option temp = $celsius
      if $celsius = 0
        dc temp 27 0 -3.375
      else
        dc temp 27 70 5.375
      end
      let points = 9
      let core = i(vcore)
      let core_min = vecmin(core)
      if core_min < 0.9e-6
        set core_off = 1
      end
      if length(core) <> points
        set core_off = 1
      end
      let end_supply = v(sup)[points - 1]
      let error = abs(i(viref)[points - 1] - $target) / $target * 100
      echo "load $load at $&end_supply V and $celsius C: error $&error %, core min $&core_min A"
      set errors = ( $errors "$&error" )
    end
  end
end

* A zero-state point anywhere voids every figure.
if $core_off = 0
  echo "span_pct = $span_up"
  echo "span_pct = $span_down"
  foreach error $errors
    echo "iref_error_pct = $error"
  end
else
  echo "core is off at some point, no figures"
end
.endc
.end
