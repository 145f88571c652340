* bandgap OTA, NMOS input, tail copied from PG
.subckt bandgap_amplifier VDD VSS VB VA PG

* tail bias
* long L, copies PG at about 0.18 uA
XM4 BIAS PG VDD VDD sg13_lv_pmos w=1u l=6u ng=1 m=1
* long L for tail matching
XM5 BIAS BIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
* long L for tail matching
XM6 TAIL BIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1

* input pair
* wide for weak inversion and low offset
XM7 LOAD VB TAIL VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
* wide for weak inversion and low offset
XM8 PG VA TAIL VSS sg13_lv_nmos w=4u l=2u ng=1 m=1

* mirror load
* The load runs at the current density of the core mirror, so LOAD sits at the PG
* voltage and the systematic offset stays near 0.3 mV.
XM9 LOAD LOAD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
* same density as the core mirror
XM10 PG LOAD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1

* wire estimates
Cw_BIAS BIAS VSS 3f
Cw_TAIL TAIL VSS 3f
Cw_LOAD LOAD VSS 3f
Cw_PG PG VSS 3f
Cw_VA VA VSS 2f
Cw_VB VB VSS 2f
.ends bandgap_amplifier
