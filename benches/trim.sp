* tsubiasref trim: word chosen at 27 C and 1.2 V, then IREF error at the supply and temperature ends
.include benches/probed.spice
.include benches/sink.spice
.include benches/pacing.spice
.include design/bandgap_core.spice
.include design/bandgap_amplifier.spice
.include design/startup.spice
.include design/converter.spice
.include design/trim_resistor.spice

* supply and pins
* Each figure comes from a transient that powers the die up, as in use, and then holds
* each word, load and supply until IREF has settled. No run needs a DC operating point,
* which ngspice's gmin stepping does not find for every sample of this netlist.
* The supply rises over 10 us to LEVEL, which the control section steps during a run.
* VCODE holds the trim word as a number (0 to 31), so one source sets the whole word.
Vramp RAMP 0 pwl(0 0 1u 0 11u 1)
Vlevel LEVEL 0 1.2
Bsup SUP 0 V = v(ramp) * v(level)
Rsup SUP VDD 10
Ben ENS 0 V = v(sup)
* step pacing through the first 100 us of each power-up (benches/pacing.spice)
Xpace 0 pacing t_on=0 t_off=100u
Vcode CODE 0 0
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
* One die serves both cases: IREF goes into the cascoded sink through 1 TOhm to
* VDD - 0.3 V (HELD at 0), or is held there through 1 Ohm (HELD at 1). The sink then
* draws its current from the hold, and Viref still reads the copy's output alone.
* The conductance moves by decades, so a switch over 20 us is gradual.
Cvref VREF 0 1p
Viref IREF LOAD 0
Rsink LOAD SINKIN 1
Xsink SINKIN 0 sink
Vheld HELD 0 0
Bhold LOAD 0 I = pow(10, 12 * v(held) - 12) * (v(load) - v(sup) + 0.3)

.csparam corner_vdd = {vdd}

Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF PG PG PG X X VDDC tsubiasref_probed
Vcore VDD VDDC 0

.control
set target = 250e-9
set core_off = 0
set unsettled = 0
save i(viref) i(vcore) v(x) v(sup) v(vref)

* KLU, which runs a power-up in about 60% of the default solver's time with the same
* figures. With KLU one power-up in 90 samples once stopped with 'timestep too small' in
* an npn13G2, which the default solver runs through, so a run that KLU leaves short is
* run again with the default solver.

* Steps longer than 0.25 us stall an npn13G2 of the 16:128 core as the start-up kick
* releases (4 of 30 slow samples stopped at 43 to 48 us with 1 us steps). The pacing
* capacitors hold the steps to 0.24 us through the first 100 us of each power-up, while
* the core starts (within 60 us at the slow end), and the rest of each run takes steps of
* up to 1 us. A breakpoint every 0.5 us (a PWL source) held them there before, but
* ngspice starts again from a tenth of the step after each breakpoint, which gave 970
* time points in the first 100 us where the capacitors give about 540.

* timing
* The core starts within 60 us at the slow end, so 150 us after the supply starts
* every run is settled. A word step settles to 1% in under 2 us, but the loop's last
* pole settles with about 2.2 us at slow, and a step of 10% or more (a wrong segment
* weight, which the model testbench must see as a figure) takes over 20 us to pass
* the check below, so a word is held for 30 us. A load or supply change gets 60 us,
* of which the change itself takes the first 20 us. Each reading is compared with
* one 5 us earlier, and a difference above 1e-4 of the target voids the figures.
let t_step = 0.2e-6
let t_up = 150e-6
let t_word = 30e-6
let t_case = 60e-6
let t_check = 5e-6
let k_up = floor(t_up / t_step + 0.5)
let k_check = floor(t_check / t_step + 0.5)

* word search at 27 C and 1.2 V into the sink
* CI's runs search the word as a tester trims a die, by successive approximation. The
* model testbench instead sets word_sweep to 1, and one run steps VCODE through all 32
* words and reads IREF at the end of each word: it compares its model with the same
* readings (words.txt), and it sees a wrong segment weight as a figure.
set word_sweep = 0
if $word_sweep = 1
  let t_end = t_up + 32 * t_word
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
  option temp = 27
  tran $&t_step $&t_end 0 1u uic
  let t_last = time[length(time) - 1]
  if t_last < t_end - 1e-9
    echo "KLU stopped at $&t_last s, the word sweep runs again with the default solver"
    option sparse
    tran $&t_step $&t_end 0 1u uic
    option klu
  end
  linearize
  let k_end = floor(t_end / t_step + 0.5)
  let core_min = vecmin(i(vcore)[k_up, k_end])
  if core_min < 0.9e-6
    set core_off = 1
  end
  if length(time) < k_end + 1
    set core_off = 1
  end
  set run = "$curplot"
  let iref_read = vector(32)
  let x_read = vector(32)
  let core_words = vector(32)
  let vref_words = vector(32)
  let word = 0
  while word < 32
    let k = floor((t_up + (word + 1) * t_word - 0.5e-6) / t_step + 0.5)
    let k_early = k - k_check
    let iref_read[word] = i(viref)[k]
    let x_read[word] = v(x)[k]
    let core_words[word] = i(vcore)[k]
    let vref_words[word] = v(vref)[k]
    if abs(i(viref)[k] - i(viref)[k_early]) > 1e-4 * $target
      set unsettled = 1
      echo "word $&word has not settled"
    end
    let word = word + 1
  end

  * the 32 words as a table for the model testbench, only when every word has settled
  if $unsettled = 0
    setplot new
    let word = vector(32)
    let iref = {$run}.iref_read
    let core = {$run}.core_words
    let vref = {$run}.vref_words
    setscale word
    set wr_singlescale
    set wr_vecnames
    wrdata words.txt iref core vref
    setplot $run
  end
else
  * IREF rises with the word (in the 93 word sweeps of a whole CI run each step of one
  * word raised it by 1.26% or more), so the search keeps a trial bit where IREF is at
  * most the target. Hold 0 is the power-up at word 00000, read at its end (t_up);
  * hold 1 is word 10000 (bit 4); holds 2 to 5 try bits 3 to 0 on the word kept
  * (LOW); hold 6 is word 11111 for the span; hold 7 reads LOW + 1 where no hold has
  * read it. The word chosen is the one nearest the target among those read, which is
  * LOW or LOW + 1. That is 360 us or 390 us of simulated time in place of 1110 us.
  * The run stops at the end of each hold and 5 us before it; at the end the next
  * word is set and the run resumes. A stop that the run does not reach (KLU
  * stopped) runs the whole search again with the default solver.
  let attempt = 0
  let searched = 0
  while attempt < 2
    delete all
    let hold = 0
    while hold < 8
      let t_read = t_up + hold * t_word
      let t_early = t_read - t_check
      stop when time = $&t_early
      stop when time = $&t_read
      let hold = hold + 1
    end
    let t_end = t_up + 8 * t_word
    let iref_read = vector(32) * 0 - 1
    let x_read = vector(32) * 0
    let low = 0
    let bit = 16
    let word = 0
    let hold = 0
    let failed = 0
    alter vcode dc = 0
    option temp = 27
    tran $&t_step $&t_end 0 1u uic
    while hold < 8
      let t_read = t_up + hold * t_word
      let n = length(time) - 1
      if abs(time[n] - t_read + t_check) > 1e-10
        let failed = 1
        break
      end
      let iref_early = i(viref)[n]
      resume
      let n = length(time) - 1
      if abs(time[n] - t_read) > 1e-10
        let failed = 1
        break
      end
      let iref_word = i(viref)[n]
      let iref_read[word] = iref_word
      let x_read[word] = v(x)[n]
      echo "search: word $&word, IREF $&iref_word A"
      if abs(iref_word - iref_early) > 1e-4 * $target
        set unsettled = 1
        echo "word $&word has not settled"
      end
      if word = 0
        let n_up = n
      end
      if hold > 0 & hold < 6
        if iref_word <= $target
          let low = word
        end
      end
      let next = -1
      if hold < 5
        let next = low + bit
        let bit = bit / 2
      end
      if hold = 5
        let next = 31
      end
      if hold = 6
        if low < 31
          let above = low + 1
          if iref_read[above] < 0
            let next = above
          end
        end
      end
      if next < 0
        let searched = 1
        break
      end
      let word = next
      alter vcode dc = $&word
      resume
      let hold = hold + 1
    end
    if searched = 1
      break
    end
    if attempt = 0
      let t_last = time[length(time) - 1]
      echo "KLU stopped at $&t_last s, the word search runs again with the default solver"
      option sparse
    end
    let attempt = attempt + 1
  end
  delete all
  option klu
  if searched = 0
    set core_off = 1
    let core_min = 0
  else
    let n_last = length(time) - 1
    let core_min = vecmin(i(vcore)[n_up, n_last])
    if core_min < 0.9e-6
      set core_off = 1
    end
  end
end

* the word nearest the target among those read (all 32 in the sweep)
let best = 0
let best_error = 1
let word = 0
while word < 32
  if iref_read[word] >= 0
    let error = abs(iref_read[word] - $target) / $target
    if error < best_error
      let best = word
      let best_error = error
    end
  end
  let word = word + 1
end
set code = "$&best"

* span from the resistance at words 00000, 10000 and 11111, which both ways read
* The trim resistance is taken as V(X) over IREF, the 1:1 copy of the current in it.
let rx_low = x_read[0] / iref_read[0]
let rx_mid = x_read[16] / iref_read[16]
let rx_high = x_read[31] / iref_read[31]
let best_pct = best_error * 100
echo "chosen word $code: error $&best_pct %, core min $&core_min A"
let span_up = (rx_low / rx_mid - 1) * 100
let span_down = (1 - rx_high / rx_mid) * 100
set span_up = "$&span_up"
set span_down = "$&span_down"

* chosen word at the supply and temperature ends, into the sink (load 0) and held at
* VDD - 0.3 V (load 1)
* The corner's own supply joins the two ends where it lies between them (typical).
* Each run powers up at the first supply, and the loads alternate so that every
* change moves one thing.
set corner_vdd = "$&corner_vdd"
set supplies = ( 1.14 1.32 )
if $corner_vdd > 1.15 & $corner_vdd < 1.31
  set supplies = ( 1.14 $corner_vdd 1.32 )
end
* VCODE stays a plain DC source (the sweep, which sets its PWL, leaves these runs out).
* A PWL of one point, as the sweep's was once replaced by, holds every step to t_step
* (0.2 us) for the rest of a run, which made each run below take about 40% longer.
alter vcode dc = $code
set errors = ( )
* The model testbench reads only the sweep, so with word_sweep set these runs are left out.
set ends = ( 0 70 )
if $word_sweep = 1
  set ends = ( )
end
foreach celsius $ends
  set levels = ( )
  set holds = ( 0 0 )
  set reads = ( )
  set loads = ( )
  let held = 0
  let t_change = t_up
  foreach supply $supplies
    if $#levels = 0
      set levels = ( 0 $supply )
      let t_read = t_up - 0.5e-6
    else
      let t_ramp = t_change + 20e-6
      set levels = ( $levels "$&t_change" "$&level" "$&t_ramp" $supply )
      let t_read = t_change + t_case - 0.5e-6
      let t_change = t_change + t_case
    end
    let level = $supply
    set reads = ( $reads "$&t_read" )
    set loads = ( $loads "$&held" )
    let t_switch = t_change + 20e-6
    let other = 1 - held
    set holds = ( $holds "$&t_change" "$&held" "$&t_switch" "$&other" )
    let held = other
    let t_read = t_change + t_case - 0.5e-6
    let t_change = t_change + t_case
    set reads = ( $reads "$&t_read" )
    set loads = ( $loads "$&held" )
  end
  let t_end = t_change
  alter @vlevel[pwl] = [ $levels ]
  alter @vheld[pwl] = [ $holds ]
  option temp = $celsius
  tran $&t_step $&t_end 0 1u uic
  let t_last = time[length(time) - 1]
  if t_last < t_end - 1e-9
    echo "KLU stopped at $&t_last s, the run at $celsius C runs again with the default solver"
    option sparse
    tran $&t_step $&t_end 0 1u uic
    option klu
  end
  linearize
  let k_end = floor(t_end / t_step + 0.5)
  let core_min = vecmin(i(vcore)[k_up, k_end])
  if core_min < 0.9e-6
    set core_off = 1
  end
  if length(time) < k_end + 1
    set core_off = 1
  end
  foreach t_read $reads
    let k = floor($t_read / t_step + 0.5)
    let k_early = k - k_check
    let iref_case = i(viref)[k]
    if abs(iref_case - i(viref)[k_early]) > 1e-4 * $target
      set unsettled = 1
      echo "IREF has not settled at $t_read s"
    end
    let supply = v(sup)[k]
    let error = abs(iref_case - $target) / $target * 100
    echo "load $loads[1] at $&supply V and $celsius C: error $&error %, core min $&core_min A"
    set errors = ( $errors "$&error" )
    shift loads
  end
end

* A zero-state or unsettled reading anywhere voids every figure.
if $core_off = 1
  echo "core is off at some point, no figures"
else
  if $unsettled = 1
    echo "IREF has not settled at some reading, no figures"
  else
    echo "span_pct = $span_up"
    echo "span_pct = $span_down"
    foreach error $errors
      echo "iref_error_pct = $error"
    end
  end
end
.endc
.end
