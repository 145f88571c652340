* bandgap OTA, NMOS input, tail copied from PG
.subckt bandgap_amplifier VDD VSS VB VA PG

* tail bias
* long L, copies PG at a quarter of the core mirror's W/L, about 0.12 uA. The tail is
* three quarters of what it was with the smaller pair, which keeps the loop's crossover
* below the pole that the larger pair puts on VB. The OTA supplies the mirror gates'
* leakage on PG (about 0.8 nA at typical) through an offset that grows as the tail
* falls, and at half the tail it tilted VREF by 43 ppm/C at the fast corner.
XM4 BIAS PG VDD VDD sg13_lv_pmos w=1u l=12u ng=1 m=1
* 36 um2 for tail matching. At 4 um2 the M5 to M6 mismatch moved the tail, and with it
* the offset that supplies PG's gate leakage, by 0.7 mV in VREF one sigma.
XM5 BIAS BIAS VSS VSS sg13_lv_nmos w=3u l=12u ng=1 m=1
* same as M5
XM6 TAIL BIAS VSS VSS sg13_lv_nmos w=3u l=12u ng=1 m=1

* input pair
* 576 um2 each for about 0.23 mV offset sigma, in weak inversion. The offset reaches VREF
* about six times. W/L 1 raises VGS, so PG stays above TAIL at ss, 1.14 V and 0 C. A
* larger pair would put the VB pole into the loop's crossover.
XM7 LOAD VB TAIL VSS sg13_lv_nmos w=24u l=24u ng=1 m=1
* same as M7
XM8 PG VA TAIL VSS sg13_lv_nmos w=24u l=24u ng=1 m=1

* mirror load
* Near the core mirror's current density, so LOAD sits near the PG voltage and the
* systematic offset stays small. The two loads together have 1.2 times M4's W/L. At equal
* W/L they cannot carry the tail that M4 copies once PG falls, and the OTA latches with
* PG low. At twice this area the slower LOAD node let VREF overshoot by 8% after the
* supply ramp.
XM9 LOAD LOAD VDD VDD sg13_lv_pmos w=1.5u l=30u ng=1 m=1
* same as M9
XM10 PG LOAD VDD VDD sg13_lv_pmos w=1.5u l=30u ng=1 m=1

* The core mirror's gates (about 580 um2 on PG) set the dominant pole of the bandgap loop,
* so the OTA needs no loop capacitor.

* start-up balance
* While the core starts, VB charges the 128 Q2 instances through R1 and lags VA, so the
* OTA pulls PG low and VREF overshot by 12 to 15% at 1.32 V and 0 C. Matching VA's
* capacitance to VB's keeps the pair balanced on the way up. Its pole at VA, about 5 MHz
* through Q1's 55 kOhm, is far above the loop's crossover.
* 400 um2 for about 0.6 pF
XCA VA VSS cap_cmim w=20u l=20u m=1
.ends bandgap_amplifier
