* tsubiasref with its two loops brought out for probing
* Same wiring as the top level, with PG split at the OTA output (PGA) and the
* converter sense (XS) kept apart from X. The testbench joins each pair through
* a zero-volt probe, so the operating point is the top level's.
.subckt tsubiasref_probed VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF PGA PG PGS X XS
Xcore VDD VSS PG VA VB VREF bandgap_core
Xamp VDD VSS VB VA PGA bandgap_amplifier
Xstart VDD VSS EN VREF PGS startup
Xconv VDD VSS EN VREF X XS PG IREF converter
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
