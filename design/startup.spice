* bandgap start-up
.subckt startup VDD VSS EN VREF PG

* VREF detector
* The detector is supplied from EN, so it draws nothing and DETECT stays low while EN is low.
* weak pull-up, sets the static current
XM11 DETECT VREF EN EN sg13_lv_pmos w=0.15u l=40u ng=1 m=1
* long L, trips near 0.38 V
XM12 DETECT VREF VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 m=1

* kick current
* The kick is an eighth of the current in XM20, about 17 to 80 nA over the corners, well
* under what the OTA can pull back once the core runs, so VREF does not overshoot after the
* supply ramp. XM20 draws nothing from DETECT and leaves the trip point of the detector alone.
* long L, sets the kick current
XM20 EN DETECT MIRROR VSS sg13_lv_nmos w=0.15u l=40u ng=1 m=1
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
XM16 HOLD EN VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
* stacked long pair for low leakage
XM17 PG EN HOLD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1

* wire estimates
Cw_DETECT DETECT VSS 3f
Cw_MIRROR MIRROR VSS 2f
Cw_DIODE DIODE VSS 2f
Cw_KICK KICK VSS 2f
Cw_HOLD HOLD VSS 2f
Cw_EN EN VSS 3f
Cw_PG PG VSS 3f
Cw_VREF VREF VSS 2f
.ends startup
