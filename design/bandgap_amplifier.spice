* bandgap OTA, NMOS input, tail copied from PG
.subckt bandgap_amplifier VDD VSS VB VA PG

* tail bias
* long L, copies PG at a third of the core mirror's W/L, about 0.16 uA
XM4 BIAS PG VDD VDD sg13_lv_pmos w=1u l=9u ng=1 m=1
* long L for tail matching
XM5 BIAS BIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
* long L for tail matching
XM6 TAIL BIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1

* input pair
* 144 um2 each for about 0.46 mV offset sigma, in weak inversion. W/L 1 raises VGS, so
* PG stays 0.17 V above TAIL at ss, 1.14 V and 0 C.
XM7 LOAD VB TAIL VSS sg13_lv_nmos w=12u l=12u ng=1 m=1
* same as M7
XM8 PG VA TAIL VSS sg13_lv_nmos w=12u l=12u ng=1 m=1

* mirror load
* Near the core mirror's current density, so LOAD sits at the PG voltage and the systematic
* offset stays near 0.2 mV. The two loads together have 1.2 times M4's W/L. At equal W/L
* they cannot carry the tail that M4 copies once PG falls, and the OTA latches with PG low.
XM9 LOAD LOAD VDD VDD sg13_lv_pmos w=2u l=30u ng=1 m=1
* same as M9
XM10 PG LOAD VDD VDD sg13_lv_pmos w=2u l=30u ng=1 m=1

* The core mirror's gates (about 580 um2 on PG) set the dominant pole of the bandgap loop,
* so the OTA needs no loop capacitor.

* wire estimates
Cw_BIAS BIAS VSS 3f
Cw_TAIL TAIL VSS 3f
Cw_LOAD LOAD VSS 3f
Cw_PG PG VSS 3f
Cw_VA VA VSS 2f
Cw_VB VB VSS 2f
.ends bandgap_amplifier
