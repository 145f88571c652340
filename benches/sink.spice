* Cascoded NMOS mirror that takes IREF in every testbench
.subckt sink IN VSS
* input side, low-voltage cascode
XM1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 m=1
XM3 IN CAS MID VSS sg13_lv_nmos w=2u l=1u ng=1 m=1

* output side into its own rail
XM2 OMID IN VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 m=1
XM4 OUT CAS OMID VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
VOUT OUT VSS 1.0

* cascode gate bias
IBIAS RAIL CAS 250n
VRAIL RAIL VSS 1.2
XMB1 BMID BMID VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 m=1
XMB2 CAS CAS BMID VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
.ends sink
