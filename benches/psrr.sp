* tsubiasref VREF supply rejection at 100 Hz, word 10000
.include design/tsubiasref.spice
.include benches/sink.spice

* supply and pins
Vsup SUP 0 dc {vdd} ac 1
Rsup SUP VDD 10
Ven ENS 0 {vdd}
Ren ENS EN 2k
Vt4 T4S 0 {vdd}
Rt4 T4S TRIM4 2k
Rt3 0 TRIM3 2k
Rt2 0 TRIM2 2k
Rt1 0 TRIM1 2k
Rt0 0 TRIM0 2k

* loads
Cvref VREF 0 1p
Viref IREF SINKIN 0
Xsink SINKIN 0 sink

Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF tsubiasref

* Without a guess the operating point at 0 or 70 C can fall back to a transient
* solution that takes minutes, so the main nets get one.
.nodeset v(xdut.pg)={vdd-0.48} v(vref)=0.6 v(xdut.va)=0.6 v(xdut.vb)=0.6 v(xdut.x)=0.6

.control
op
let core_ua = @q.xdut.xcore.xq1.qnpn13g2[ic] * 1e6
echo "core_ua = $&core_ua"
set core_ua = "$&core_ua"
ac lin 1 100 100
let psrr_db = -db(v(vref))
if $core_ua > 0.05
  echo "psrr_db = $&psrr_db"
else
  echo "core is off, no figure"
end
.endc
.end
