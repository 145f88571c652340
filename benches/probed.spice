* tsubiasref with its two loops and the core supply brought out for probing
* Same wiring as the top level, with PG split at the OTA output (PGA), the
* converter sense (XS) kept apart from X, and the core's supply pin on VDDC. The
* testbench joins each pair directly or through a zero-volt probe, so the operating
* point is the top level's.
* The current into VDDC, about 1.35 uA through the core's three mirror branches, is
* the core current that every testbench prints beside its figures. The false
* low-current states hold VREF under 0.25 V, which is under 0.6 uA in all, so the
* testbenches take the core as running above 0.9 uA.
.subckt tsubiasref_probed VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF PGA PG PGS X XS VDDC
Xcore VDDC VSS PG VA VB VREF bandgap_core
Xamp VDD VSS VB VA PGA bandgap_amplifier
Xstart VDD VSS EN VREF PGS REL startup
Xconv VDD VSS EN VREF X XS PG IREF REL converter
Xtrim VDD VSS X TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_resistor

* wire estimates between blocks
Cw_pg PG VSS 4f
Cw_va VA VSS 2f
Cw_vb VB VSS 2f
Cw_vref VREF VSS 5f
Cw_x X VSS 3f
Cw_en EN VSS 3f
Cw_iref IREF VSS 3f
.ends tsubiasref_probed
