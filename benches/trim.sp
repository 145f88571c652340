* tsubiasref trim: word chosen at 27 C and 1.2 V, then IREF error at the supply and temperature ends
.include design/tsubiasref.spice
.include benches/sink.spice

* copy A sinks IREF into the cascoded mirror, copy B holds it at VDD - 0.3 V
Vsup SUP 0 {vdd}
Rsupa SUP VDDA 10
Rsupb SUP VDDB 10
Ven ENS 0 {vdd}
Vt4 T4S 0 {vdd}
Vt3 T3S 0 0
Vt2 T2S 0 0
Vt1 T1S 0 0
Vt0 T0S 0 0

Rena ENS ENA 2k
Rt4a T4S T4A 2k
Rt3a T3S T3A 2k
Rt2a T2S T2A 2k
Rt1a T1S T1A 2k
Rt0a T0S T0A 2k
Cvrefa VREFA 0 1p
Virefa IREFA SINKIN 0
Xsink SINKIN 0 sink
Xa VDDA 0 ENA T4A T3A T2A T1A T0A VREFA IREFA tsubiasref

Renb ENS ENB 2k
Rt4b T4S T4B 2k
Rt3b T3S T3B 2k
Rt2b T2S T2B 2k
Rt1b T1S T1B 2k
Rt0b T0S T0B 2k
Cvrefb VREFB 0 1p
Virefb IREFB 0 {vdd-0.3}
Xb VDDB 0 ENB T4B T3B T2B T1B T0B VREFB IREFB tsubiasref

* Without a guess the operating point at 0 or 70 C can fall back to a transient
* solution that takes minutes, so the main nets get one.
.nodeset v(xa.pg)={vdd-0.48} v(vrefa)=0.6 v(xa.va)=0.6 v(xa.vb)=0.6 v(xa.x)=0.6
.nodeset v(xb.pg)={vdd-0.48} v(vrefb)=0.6 v(xb.va)=0.6 v(xb.vb)=0.6 v(xb.x)=0.6

.control
set target = 250e-9
set core_off = 0

* word search at 27 C and 1.2 V, copy A
* The trim resistance is taken as V(X) over IREF, the 1:1 copy of the current in it.
set best_error = 1
option temp = 27
alter vsup dc = 1.2
alter ven dc = 1.2
alter virefb dc = 0.9
foreach bit4 0 1
  foreach bit3 0 1
    foreach bit2 0 1
      foreach bit1 0 1
        foreach bit0 0 1
          alter vt4 dc = $bit4 * 1.2
          alter vt3 dc = $bit3 * 1.2
          alter vt2 dc = $bit2 * 1.2
          alter vt1 dc = $bit1 * 1.2
          alter vt0 dc = $bit0 * 1.2
          op
          let core = @q.xa.xcore.xq1.qnpn13g2[ic]
          if core < 50e-9
            set core_off = 1
          end
          let iref = i(virefa)
          let rx = v(xa.x) / iref
          let error = abs(iref - $target) / $target
          echo "word $bit4$bit3$bit2$bit1$bit0: iref $&iref A, rx $&rx Ohm, core $&core A"
          if error < $best_error
            set best_error = "$&error"
            set word4 = $bit4
            set word3 = $bit3
            set word2 = $bit2
            set word1 = $bit1
            set word0 = $bit0
          end
          set word = $bit4$bit3$bit2$bit1$bit0
          if $word = 0
            set r_high = "$&rx"
          end
          if $word = 10000
            set r_nominal = "$&rx"
          end
          if $word = 11111
            set r_low = "$&rx"
          end
        end
      end
    end
  end
end
echo "chosen word $word4$word3$word2$word1$word0"
let span_up = ($r_high / $r_nominal - 1) * 100
let span_down = (1 - $r_low / $r_nominal) * 100
set span_up = "$&span_up"
set span_down = "$&span_down"

* chosen word at the supply and temperature ends, both loads
set errors = ( )
foreach supply 1.14 1.32
  alter vsup dc = $supply
  alter ven dc = $supply
  alter virefb dc = $supply - 0.3
  alter vt4 dc = $word4 * $supply
  alter vt3 dc = $word3 * $supply
  alter vt2 dc = $word2 * $supply
  alter vt1 dc = $word1 * $supply
  alter vt0 dc = $word0 * $supply
  foreach celsius 0 70
    option temp = $celsius
    op
    let core = @q.xa.xcore.xq1.qnpn13g2[ic]
    if core < 50e-9
      set core_off = 1
    end
    let error_sink = abs(i(virefa) - $target) / $target * 100
    let error_top = abs(i(virefb) - $target) / $target * 100
    echo "at $supply V and $celsius C: $&error_sink % into the sink, $&error_top % at VDD - 0.3 V, core $&core A"
    set errors = ( $errors "$&error_sink" "$&error_top" )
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
