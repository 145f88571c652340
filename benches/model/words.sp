* tsubiasref model bench: IREF at all 32 words on transistors, into the cascoded sink
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/probed.spice
.include $ROOT/benches/sink.spice

* supply and pins
* VCODE holds the trim word as a number (0 to 31), so one source steps the word. The
* supply rises over 10 us from 1 us, and the words follow each other after the power-up.
Vcode CODE 0 0
Vsup SUP 0 pwl(0 0 1u 0 11u $VDD)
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

.control
* All 32 words from one power-up transient, as in the trim testbench, because gmin
* stepping on this netlist does not find every fresh operating point. A word is held
* for 30 us, and its reading is compared with one 5 us earlier. The loop's last pole
* settles with about 2.2 us at slow, so a step of 10% or more (a wrong segment) needs
* more than the trim testbench's 20 us to pass the 1e-4 check. The default solver
* and 0.25 us steps, as in the trim testbench.
option sparse
let t_step = 0.2e-6
let t_up = 150e-6
let t_word = 30e-6
let k_check = 25
set steps = ( 0 0 )
let word = 0
while word < 31
  let t_change = t_up + (word + 1) * t_word
  let t_next = t_change + 0.1e-6
  let next = word + 1
  set steps = ( $steps "$&t_change" "$&word" "$&t_next" "$&next" )
  let word = word + 1
end
alter @vcode[pwl] = [ $steps ]
let t_end = t_up + 32 * t_word
tran $&t_step $&t_end 0 0.25u uic
linearize

* IREF, core current and VREF at the end of each word
set run = "$curplot"
let iref_words = vector(32)
let core_words = vector(32)
let vref_words = vector(32)
set unsettled = 0
let word = 0
while word < 32
  let k = floor((t_up + (word + 1) * t_word - 0.5e-6) / t_step + 0.5)
  if abs(i(viref)[k] - i(viref)[k - k_check]) > 1e-4 * abs(i(viref)[k])
    set unsettled = 1
  end
  let iref_words[word] = i(viref)[k]
  let core_words[word] = i(vcore)[k]
  let vref_words[word] = v(vref)[k]
  let word = word + 1
end

* An unsettled word leaves no table, so the model testbench fails.
if $unsettled = 0
  setplot new
  let word = vector(32)
  let iref = {$run}.iref_words
  let core = {$run}.core_words
  let vref = {$run}.vref_words
  setscale word
  set wr_singlescale
  set wr_vecnames
  wrdata words.txt iref core vref
else
  echo "a word had not settled, no table"
end
.endc
.end
