* tsubiasref top level
.subckt tsubiasref VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF
Xcore VDD VSS PG VA VB VREF bandgap_core
Xamp VDD VSS VB VA PG bandgap_amplifier
Xstart VDD VSS EN VREF PG REL startup
Xconv VDD VSS EN VREF X X PG IREF REL converter
Xtrim VDD VSS X TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_resistor

* wire estimates between blocks
Cw_pg PG VSS 4f
Cw_va VA VSS 2f
Cw_vb VB VSS 2f
Cw_vref VREF VSS 5f
Cw_x X VSS 3f
Cw_en EN VSS 3f
Cw_iref IREF VSS 3f
.ends tsubiasref
