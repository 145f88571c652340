* Banba bandgap core
.subckt bandgap_core VDD VSS PG VA VB VREF

* mirror
* Each branch is two equal halves, so that M1, M2 and M3 can be laid out as ABCCBA.
* 4u/24u puts each branch at W/L 1/3 and 192 um2, which keeps the current mismatch near
* 0.2% while PG stays high enough at ss, 1.14 V and 0 C for the OTA's output stage. The
* gates leak about 0.8 nA at typical and 2 to 3 nA at fast and 70 C, which the OTA
* supplies through an offset, so a larger mirror tilts VREF at the fast corner.
XM1_1 VA PG VDD VDD sg13_lv_pmos w=4u l=24u ng=1 m=1
XM1_2 VA PG VDD VDD sg13_lv_pmos w=4u l=24u ng=1 m=1
XM2_1 VB PG VDD VDD sg13_lv_pmos w=4u l=24u ng=1 m=1
XM2_2 VB PG VDD VDD sg13_lv_pmos w=4u l=24u ng=1 m=1
XM3_1 VREF PG VDD VDD sg13_lv_pmos w=4u l=24u ng=1 m=1
XM3_2 VREF PG VDD VDD sg13_lv_pmos w=4u l=24u ng=1 m=1

* npn pair
* The kit draws each instance's area on its own with a 10% sigma, so only the count of
* instances averages it. Q1 is sixteen unit devices and Q2 a hundred and twenty-eight,
* keeping the 1:8 ratio, which halves the pair's share of the VREF spread against 4:32.
XQ1_1 VA VA VSS VSS npn13G2 Nx=1
XQ1_2 VA VA VSS VSS npn13G2 Nx=1
XQ1_3 VA VA VSS VSS npn13G2 Nx=1
XQ1_4 VA VA VSS VSS npn13G2 Nx=1
XQ1_5 VA VA VSS VSS npn13G2 Nx=1
XQ1_6 VA VA VSS VSS npn13G2 Nx=1
XQ1_7 VA VA VSS VSS npn13G2 Nx=1
XQ1_8 VA VA VSS VSS npn13G2 Nx=1
XQ1_9 VA VA VSS VSS npn13G2 Nx=1
XQ1_10 VA VA VSS VSS npn13G2 Nx=1
XQ1_11 VA VA VSS VSS npn13G2 Nx=1
XQ1_12 VA VA VSS VSS npn13G2 Nx=1
XQ1_13 VA VA VSS VSS npn13G2 Nx=1
XQ1_14 VA VA VSS VSS npn13G2 Nx=1
XQ1_15 VA VA VSS VSS npn13G2 Nx=1
XQ1_16 VA VA VSS VSS npn13G2 Nx=1
XQ2_1 VC VC VSS VSS npn13G2 Nx=1
XQ2_2 VC VC VSS VSS npn13G2 Nx=1
XQ2_3 VC VC VSS VSS npn13G2 Nx=1
XQ2_4 VC VC VSS VSS npn13G2 Nx=1
XQ2_5 VC VC VSS VSS npn13G2 Nx=1
XQ2_6 VC VC VSS VSS npn13G2 Nx=1
XQ2_7 VC VC VSS VSS npn13G2 Nx=1
XQ2_8 VC VC VSS VSS npn13G2 Nx=1
XQ2_9 VC VC VSS VSS npn13G2 Nx=1
XQ2_10 VC VC VSS VSS npn13G2 Nx=1
XQ2_11 VC VC VSS VSS npn13G2 Nx=1
XQ2_12 VC VC VSS VSS npn13G2 Nx=1
XQ2_13 VC VC VSS VSS npn13G2 Nx=1
XQ2_14 VC VC VSS VSS npn13G2 Nx=1
XQ2_15 VC VC VSS VSS npn13G2 Nx=1
XQ2_16 VC VC VSS VSS npn13G2 Nx=1
XQ2_17 VC VC VSS VSS npn13G2 Nx=1
XQ2_18 VC VC VSS VSS npn13G2 Nx=1
XQ2_19 VC VC VSS VSS npn13G2 Nx=1
XQ2_20 VC VC VSS VSS npn13G2 Nx=1
XQ2_21 VC VC VSS VSS npn13G2 Nx=1
XQ2_22 VC VC VSS VSS npn13G2 Nx=1
XQ2_23 VC VC VSS VSS npn13G2 Nx=1
XQ2_24 VC VC VSS VSS npn13G2 Nx=1
XQ2_25 VC VC VSS VSS npn13G2 Nx=1
XQ2_26 VC VC VSS VSS npn13G2 Nx=1
XQ2_27 VC VC VSS VSS npn13G2 Nx=1
XQ2_28 VC VC VSS VSS npn13G2 Nx=1
XQ2_29 VC VC VSS VSS npn13G2 Nx=1
XQ2_30 VC VC VSS VSS npn13G2 Nx=1
XQ2_31 VC VC VSS VSS npn13G2 Nx=1
XQ2_32 VC VC VSS VSS npn13G2 Nx=1
XQ2_33 VC VC VSS VSS npn13G2 Nx=1
XQ2_34 VC VC VSS VSS npn13G2 Nx=1
XQ2_35 VC VC VSS VSS npn13G2 Nx=1
XQ2_36 VC VC VSS VSS npn13G2 Nx=1
XQ2_37 VC VC VSS VSS npn13G2 Nx=1
XQ2_38 VC VC VSS VSS npn13G2 Nx=1
XQ2_39 VC VC VSS VSS npn13G2 Nx=1
XQ2_40 VC VC VSS VSS npn13G2 Nx=1
XQ2_41 VC VC VSS VSS npn13G2 Nx=1
XQ2_42 VC VC VSS VSS npn13G2 Nx=1
XQ2_43 VC VC VSS VSS npn13G2 Nx=1
XQ2_44 VC VC VSS VSS npn13G2 Nx=1
XQ2_45 VC VC VSS VSS npn13G2 Nx=1
XQ2_46 VC VC VSS VSS npn13G2 Nx=1
XQ2_47 VC VC VSS VSS npn13G2 Nx=1
XQ2_48 VC VC VSS VSS npn13G2 Nx=1
XQ2_49 VC VC VSS VSS npn13G2 Nx=1
XQ2_50 VC VC VSS VSS npn13G2 Nx=1
XQ2_51 VC VC VSS VSS npn13G2 Nx=1
XQ2_52 VC VC VSS VSS npn13G2 Nx=1
XQ2_53 VC VC VSS VSS npn13G2 Nx=1
XQ2_54 VC VC VSS VSS npn13G2 Nx=1
XQ2_55 VC VC VSS VSS npn13G2 Nx=1
XQ2_56 VC VC VSS VSS npn13G2 Nx=1
XQ2_57 VC VC VSS VSS npn13G2 Nx=1
XQ2_58 VC VC VSS VSS npn13G2 Nx=1
XQ2_59 VC VC VSS VSS npn13G2 Nx=1
XQ2_60 VC VC VSS VSS npn13G2 Nx=1
XQ2_61 VC VC VSS VSS npn13G2 Nx=1
XQ2_62 VC VC VSS VSS npn13G2 Nx=1
XQ2_63 VC VC VSS VSS npn13G2 Nx=1
XQ2_64 VC VC VSS VSS npn13G2 Nx=1
XQ2_65 VC VC VSS VSS npn13G2 Nx=1
XQ2_66 VC VC VSS VSS npn13G2 Nx=1
XQ2_67 VC VC VSS VSS npn13G2 Nx=1
XQ2_68 VC VC VSS VSS npn13G2 Nx=1
XQ2_69 VC VC VSS VSS npn13G2 Nx=1
XQ2_70 VC VC VSS VSS npn13G2 Nx=1
XQ2_71 VC VC VSS VSS npn13G2 Nx=1
XQ2_72 VC VC VSS VSS npn13G2 Nx=1
XQ2_73 VC VC VSS VSS npn13G2 Nx=1
XQ2_74 VC VC VSS VSS npn13G2 Nx=1
XQ2_75 VC VC VSS VSS npn13G2 Nx=1
XQ2_76 VC VC VSS VSS npn13G2 Nx=1
XQ2_77 VC VC VSS VSS npn13G2 Nx=1
XQ2_78 VC VC VSS VSS npn13G2 Nx=1
XQ2_79 VC VC VSS VSS npn13G2 Nx=1
XQ2_80 VC VC VSS VSS npn13G2 Nx=1
XQ2_81 VC VC VSS VSS npn13G2 Nx=1
XQ2_82 VC VC VSS VSS npn13G2 Nx=1
XQ2_83 VC VC VSS VSS npn13G2 Nx=1
XQ2_84 VC VC VSS VSS npn13G2 Nx=1
XQ2_85 VC VC VSS VSS npn13G2 Nx=1
XQ2_86 VC VC VSS VSS npn13G2 Nx=1
XQ2_87 VC VC VSS VSS npn13G2 Nx=1
XQ2_88 VC VC VSS VSS npn13G2 Nx=1
XQ2_89 VC VC VSS VSS npn13G2 Nx=1
XQ2_90 VC VC VSS VSS npn13G2 Nx=1
XQ2_91 VC VC VSS VSS npn13G2 Nx=1
XQ2_92 VC VC VSS VSS npn13G2 Nx=1
XQ2_93 VC VC VSS VSS npn13G2 Nx=1
XQ2_94 VC VC VSS VSS npn13G2 Nx=1
XQ2_95 VC VC VSS VSS npn13G2 Nx=1
XQ2_96 VC VC VSS VSS npn13G2 Nx=1
XQ2_97 VC VC VSS VSS npn13G2 Nx=1
XQ2_98 VC VC VSS VSS npn13G2 Nx=1
XQ2_99 VC VC VSS VSS npn13G2 Nx=1
XQ2_100 VC VC VSS VSS npn13G2 Nx=1
XQ2_101 VC VC VSS VSS npn13G2 Nx=1
XQ2_102 VC VC VSS VSS npn13G2 Nx=1
XQ2_103 VC VC VSS VSS npn13G2 Nx=1
XQ2_104 VC VC VSS VSS npn13G2 Nx=1
XQ2_105 VC VC VSS VSS npn13G2 Nx=1
XQ2_106 VC VC VSS VSS npn13G2 Nx=1
XQ2_107 VC VC VSS VSS npn13G2 Nx=1
XQ2_108 VC VC VSS VSS npn13G2 Nx=1
XQ2_109 VC VC VSS VSS npn13G2 Nx=1
XQ2_110 VC VC VSS VSS npn13G2 Nx=1
XQ2_111 VC VC VSS VSS npn13G2 Nx=1
XQ2_112 VC VC VSS VSS npn13G2 Nx=1
XQ2_113 VC VC VSS VSS npn13G2 Nx=1
XQ2_114 VC VC VSS VSS npn13G2 Nx=1
XQ2_115 VC VC VSS VSS npn13G2 Nx=1
XQ2_116 VC VC VSS VSS npn13G2 Nx=1
XQ2_117 VC VC VSS VSS npn13G2 Nx=1
XQ2_118 VC VC VSS VSS npn13G2 Nx=1
XQ2_119 VC VC VSS VSS npn13G2 Nx=1
XQ2_120 VC VC VSS VSS npn13G2 Nx=1
XQ2_121 VC VC VSS VSS npn13G2 Nx=1
XQ2_122 VC VC VSS VSS npn13G2 Nx=1
XQ2_123 VC VC VSS VSS npn13G2 Nx=1
XQ2_124 VC VC VSS VSS npn13G2 Nx=1
XQ2_125 VC VC VSS VSS npn13G2 Nx=1
XQ2_126 VC VC VSS VSS npn13G2 Nx=1
XQ2_127 VC VC VSS VSS npn13G2 Nx=1
XQ2_128 VC VC VSS VSS npn13G2 Nx=1

* resistor units
* The unit is w=1u l=20u (about 29.7 kOhm), 1 um wide for the rhigh share of the mismatch.
* With Q1 at sixteen instances, R1 at nine units lets R2 = R3 and R4 come in finer steps
* than at eight: R2 = R3 at 79 units gives the zero slope and R4 at 46 puts VREF near
* 600 mV at typical. The unit's length sets the core current (about 1.2 uA, 1.0 uA at the
* slow corner) and moves VREF by about 0.8 mV a micrometre, which centres it.
* units R1 VB VC VSS 9 rhigh w=1e-6 l=20e-6
* generated by design/units.py from the line above, do not edit
XR1_1 VB R1_1 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR1_2 R1_1 R1_2 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR1_3 R1_2 R1_3 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR1_4 R1_3 R1_4 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR1_5 R1_4 R1_5 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR1_6 R1_5 R1_6 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR1_7 R1_6 R1_7 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR1_8 R1_7 R1_8 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR1_9 R1_8 VC VSS rhigh w=1e-6 l=20e-6 b=0 m=1
* end of generated units
* units R2 VA VSS VSS 79 rhigh w=1e-6 l=20e-6
* generated by design/units.py from the line above, do not edit
XR2_1 VA R2_1 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_2 R2_1 R2_2 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_3 R2_2 R2_3 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_4 R2_3 R2_4 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_5 R2_4 R2_5 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_6 R2_5 R2_6 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_7 R2_6 R2_7 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_8 R2_7 R2_8 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_9 R2_8 R2_9 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_10 R2_9 R2_10 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_11 R2_10 R2_11 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_12 R2_11 R2_12 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_13 R2_12 R2_13 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_14 R2_13 R2_14 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_15 R2_14 R2_15 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_16 R2_15 R2_16 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_17 R2_16 R2_17 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_18 R2_17 R2_18 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_19 R2_18 R2_19 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_20 R2_19 R2_20 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_21 R2_20 R2_21 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_22 R2_21 R2_22 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_23 R2_22 R2_23 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_24 R2_23 R2_24 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_25 R2_24 R2_25 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_26 R2_25 R2_26 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_27 R2_26 R2_27 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_28 R2_27 R2_28 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_29 R2_28 R2_29 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_30 R2_29 R2_30 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_31 R2_30 R2_31 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_32 R2_31 R2_32 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_33 R2_32 R2_33 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_34 R2_33 R2_34 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_35 R2_34 R2_35 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_36 R2_35 R2_36 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_37 R2_36 R2_37 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_38 R2_37 R2_38 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_39 R2_38 R2_39 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_40 R2_39 R2_40 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_41 R2_40 R2_41 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_42 R2_41 R2_42 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_43 R2_42 R2_43 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_44 R2_43 R2_44 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_45 R2_44 R2_45 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_46 R2_45 R2_46 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_47 R2_46 R2_47 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_48 R2_47 R2_48 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_49 R2_48 R2_49 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_50 R2_49 R2_50 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_51 R2_50 R2_51 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_52 R2_51 R2_52 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_53 R2_52 R2_53 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_54 R2_53 R2_54 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_55 R2_54 R2_55 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_56 R2_55 R2_56 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_57 R2_56 R2_57 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_58 R2_57 R2_58 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_59 R2_58 R2_59 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_60 R2_59 R2_60 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_61 R2_60 R2_61 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_62 R2_61 R2_62 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_63 R2_62 R2_63 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_64 R2_63 R2_64 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_65 R2_64 R2_65 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_66 R2_65 R2_66 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_67 R2_66 R2_67 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_68 R2_67 R2_68 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_69 R2_68 R2_69 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_70 R2_69 R2_70 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_71 R2_70 R2_71 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_72 R2_71 R2_72 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_73 R2_72 R2_73 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_74 R2_73 R2_74 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_75 R2_74 R2_75 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_76 R2_75 R2_76 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_77 R2_76 R2_77 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_78 R2_77 R2_78 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR2_79 R2_78 VSS VSS rhigh w=1e-6 l=20e-6 b=0 m=1
* end of generated units
* units R3 VB VSS VSS 79 rhigh w=1e-6 l=20e-6
* generated by design/units.py from the line above, do not edit
XR3_1 VB R3_1 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_2 R3_1 R3_2 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_3 R3_2 R3_3 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_4 R3_3 R3_4 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_5 R3_4 R3_5 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_6 R3_5 R3_6 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_7 R3_6 R3_7 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_8 R3_7 R3_8 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_9 R3_8 R3_9 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_10 R3_9 R3_10 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_11 R3_10 R3_11 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_12 R3_11 R3_12 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_13 R3_12 R3_13 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_14 R3_13 R3_14 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_15 R3_14 R3_15 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_16 R3_15 R3_16 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_17 R3_16 R3_17 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_18 R3_17 R3_18 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_19 R3_18 R3_19 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_20 R3_19 R3_20 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_21 R3_20 R3_21 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_22 R3_21 R3_22 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_23 R3_22 R3_23 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_24 R3_23 R3_24 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_25 R3_24 R3_25 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_26 R3_25 R3_26 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_27 R3_26 R3_27 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_28 R3_27 R3_28 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_29 R3_28 R3_29 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_30 R3_29 R3_30 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_31 R3_30 R3_31 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_32 R3_31 R3_32 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_33 R3_32 R3_33 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_34 R3_33 R3_34 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_35 R3_34 R3_35 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_36 R3_35 R3_36 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_37 R3_36 R3_37 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_38 R3_37 R3_38 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_39 R3_38 R3_39 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_40 R3_39 R3_40 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_41 R3_40 R3_41 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_42 R3_41 R3_42 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_43 R3_42 R3_43 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_44 R3_43 R3_44 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_45 R3_44 R3_45 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_46 R3_45 R3_46 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_47 R3_46 R3_47 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_48 R3_47 R3_48 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_49 R3_48 R3_49 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_50 R3_49 R3_50 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_51 R3_50 R3_51 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_52 R3_51 R3_52 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_53 R3_52 R3_53 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_54 R3_53 R3_54 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_55 R3_54 R3_55 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_56 R3_55 R3_56 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_57 R3_56 R3_57 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_58 R3_57 R3_58 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_59 R3_58 R3_59 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_60 R3_59 R3_60 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_61 R3_60 R3_61 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_62 R3_61 R3_62 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_63 R3_62 R3_63 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_64 R3_63 R3_64 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_65 R3_64 R3_65 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_66 R3_65 R3_66 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_67 R3_66 R3_67 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_68 R3_67 R3_68 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_69 R3_68 R3_69 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_70 R3_69 R3_70 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_71 R3_70 R3_71 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_72 R3_71 R3_72 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_73 R3_72 R3_73 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_74 R3_73 R3_74 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_75 R3_74 R3_75 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_76 R3_75 R3_76 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_77 R3_76 R3_77 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_78 R3_77 R3_78 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR3_79 R3_78 VSS VSS rhigh w=1e-6 l=20e-6 b=0 m=1
* end of generated units
* units R4 VREF VSS VSS 46 rhigh w=1e-6 l=20e-6
* generated by design/units.py from the line above, do not edit
XR4_1 VREF R4_1 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_2 R4_1 R4_2 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_3 R4_2 R4_3 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_4 R4_3 R4_4 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_5 R4_4 R4_5 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_6 R4_5 R4_6 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_7 R4_6 R4_7 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_8 R4_7 R4_8 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_9 R4_8 R4_9 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_10 R4_9 R4_10 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_11 R4_10 R4_11 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_12 R4_11 R4_12 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_13 R4_12 R4_13 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_14 R4_13 R4_14 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_15 R4_14 R4_15 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_16 R4_15 R4_16 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_17 R4_16 R4_17 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_18 R4_17 R4_18 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_19 R4_18 R4_19 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_20 R4_19 R4_20 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_21 R4_20 R4_21 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_22 R4_21 R4_22 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_23 R4_22 R4_23 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_24 R4_23 R4_24 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_25 R4_24 R4_25 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_26 R4_25 R4_26 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_27 R4_26 R4_27 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_28 R4_27 R4_28 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_29 R4_28 R4_29 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_30 R4_29 R4_30 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_31 R4_30 R4_31 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_32 R4_31 R4_32 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_33 R4_32 R4_33 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_34 R4_33 R4_34 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_35 R4_34 R4_35 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_36 R4_35 R4_36 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_37 R4_36 R4_37 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_38 R4_37 R4_38 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_39 R4_38 R4_39 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_40 R4_39 R4_40 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_41 R4_40 R4_41 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_42 R4_41 R4_42 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_43 R4_42 R4_43 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_44 R4_43 R4_44 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_45 R4_44 R4_45 VSS rhigh w=1e-6 l=20e-6 b=0 m=1
XR4_46 R4_45 VSS VSS rhigh w=1e-6 l=20e-6 b=0 m=1
* end of generated units

.ends bandgap_core
