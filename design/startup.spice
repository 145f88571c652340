* bandgap start-up
.subckt startup VDD VSS EN VREF PG

* VREF detector
* The detector is supplied from EN, so it draws nothing and DETECT stays low while EN is low.
* weak pull-up, sets the static current
XM11 DETECT VREF EN EN sg13_lv_pmos w=0.15u l=40u ng=1 m=1
* long L, trips near 0.38 V
XM12 DETECT VREF VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 m=1

* PG kick
* stacked long pair for low leakage
XM13 PG DETECT KICK VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
* stacked long pair for low leakage
XM14 KICK DETECT VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
* The keeper lifts KICK to VDD in operation, which turns XM13 around and cuts its leakage
* from PG to a few pA. DETECT sits about 30 mV above VSS at fast 70 C, where the stack
* alone leaked 1.7 nA.
* minimum size, carries only the XM14 leakage
XM15 KICK DETECT VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1

* EN hold of PG
* stacked long pair for low leakage
XM16 HOLD EN VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
* stacked long pair for low leakage
XM17 PG EN HOLD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1

* wire estimates
Cw_DETECT DETECT VSS 3f
Cw_KICK KICK VSS 2f
Cw_HOLD HOLD VSS 2f
Cw_EN EN VSS 3f
Cw_PG PG VSS 3f
Cw_VREF VREF VSS 2f
.ends startup
