* bandgap start-up, EN buffer and converter release
.subckt startup VDD VSS EN VREF PG REL

* EN buffer
* EN drives this inverter alone. NMOS gates leak most: a 0.15u by 1u NMOS draws 1.09 nA
* into its gate at ff, 1.32 V, 70 C, and the same device at l=0.13u draws 9 pA.
XEI ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* long L keeps the off leakage low
XEP ENB EN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
* second stage for the PG hold pair, so EN sees none of its 4 um2 of gate
XEI2 ENI ENB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XEP2 ENI ENB VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1

* detector and kick supply, open while EN is low
* carries the detector and XM20, under 1 uA, for a few mV of drop
XSW ENV ENB VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=1

* VREF detector
* weak pull-up, sets the static current
XM11 DETECT VREF ENV ENV sg13_lv_pmos w=0.15u l=40u ng=1 m=1
* long L, trips near 0.38 V
XM12 DETECT VREF VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 m=1

* kick current
* The kick is an eighth of the current in XM20. At l=40u the core woke in 95 us at ss,
* 1.14 V, 0 C; at l=20u VREF overshot by 7.8% after the supply ramp at typical, 1.32 V,
* 0 C. l=32u gives about 85 us and 2.3%. XM20 draws nothing from DETECT and leaves the
* trip point of the detector alone.
XM20 ENV DETECT MIRROR VSS sg13_lv_nmos w=0.15u l=32u ng=1 m=1
* eight times the width of the kick pair, for a 1:8 copy
XM18 MIRROR MIRROR DIODE VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
* eight times the width of the kick pair, for a 1:8 copy
XM19 DIODE MIRROR VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1

* PG kick
* stacked long pair for low leakage
XM13 PG MIRROR KICK VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
* stacked long pair for low leakage
XM14 KICK MIRROR VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
* The keeper lifts KICK to VDD in operation, which turns XM13 around and keeps the
* net current into PG under 10 pA at fast 70 C.
* minimum size, carries only the XM14 leakage
XM15 KICK DETECT VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1

* EN hold of PG
* stacked long pair for low leakage
XM16 HOLD ENI VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
* stacked long pair for low leakage
XM17 PG ENI HOLD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1

* converter release
* REL is held at VSS while EN is low or VREF is under the detector's trip point. Then
* a copy of the core current charges it, so it ramps only once the core runs. The
* converter steers IREF from its dump to the pin as REL passes its cascode bias.
* At w=0.15u the narrow channel's threshold spread the ramp from 8 us at fast, 0 C to 25 us
* at slow, and the release at fast, 1.14 V, 0 C came too early (IREF peak 26% with the
* converter extracted). The gate stays small, because REL lags VDD at high frequencies and
* the gate couples that lag into PG: at w=0.5u l=32u IREF moved by 20 to 30 %/V of VDD
* ripple at 100 kHz.
XR1 REL PG VDD VDD sg13_lv_pmos w=0.25u l=16u ng=1 m=1
* resets, each empties the ramp capacitor within 0.1 us
XR2 REL DETECT VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XR3 REL ENB VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
* 0.7 pF, so IREF reaches half its final value 11 to 38 us after the detector falls
XCR REL VSS cap_cmim w=22u l=22u m=1

.ends startup
