* VREF to IREF converter

.subckt converter VDD VSS EN VREF X XS PG IREF REL

* tail bias from PG
* four mirror units in series give a quarter of the core branch current
XB1 STACK1 PG VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
XB2 STACK2 PG STACK1 VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
XB3 STACK3 PG STACK2 VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
XB4 BIAS PG STACK3 VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
* long L for mirror matching
XNB BIAS BIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XNT TAIL BIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1

* first stage
* XS on the diode side, because the pass stage inverts
* wide pair for low VGS and offset
XN1 FOLD1 XS TAIL VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XN2 FOLD2 VREF TAIL VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
* Cc feeds the source of XK2, so the cascode pair keeps it off the pass gate. Both
* sides are cascoded, which keeps the pair's drains equal.
* wide for weak inversion, so gm + gmb near I/VT
XK1 MIRROR CASN FOLD1 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XK2 GATE CASN FOLD2 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
* VSG within 20 mV of the pass device's, so XL1 and XL2 see nearly equal VSD
XL1 MIRROR MIRROR VDD VDD sg13_lv_pmos w=8u l=4u ng=1 m=1
XL2 GATE MIRROR VDD VDD sg13_lv_pmos w=8u l=4u ng=1 m=1

* NMOS cascode bias
* CASN sits one VGS of XKB above TAIL, so the pair keeps 0.12 to 0.22 V of VDS
* whatever VREF and the corner do. Its current returns through the tail.
* quarter-width units give about 50 nA
XBN1 CSTACK1 PG VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XBN2 CSTACK2 PG CSTACK1 VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XBN3 CSTACK3 PG CSTACK2 VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XBN4 CASN PG CSTACK3 VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
* long and narrow, so its VGS exceeds the cascodes' by about 0.15 V
XKB CASN CASN TAIL VSS sg13_lv_nmos w=0.5u l=32u ng=1 m=1

* pass device and IREF copy
* L of 8 um puts about 1.09 pF of gate on VDD per device for the same 14 fF of overlap
* 32 um wide keeps 250 nA in weak inversion, with VSG near 0.33 V at typical
XP SP GATE VDD VDD sg13_lv_pmos w=32u l=8u ng=2 m=1
XC SC GATE VDD VDD sg13_lv_pmos w=32u l=8u ng=2 m=1
* The cascodes hold both drains at the same VSD (0.11 to 0.19 V over corners), so the
* copy matches from the sink to VDD - 0.3 V, and they take X and IREF off the gate.
* wide for weak inversion, so it stays saturated with IREF at VDD - 0.3 V
XPK X CASP SP VDD sg13_lv_pmos w=8u l=1u ng=1 m=1
XCK IREF CASP SC VDD sg13_lv_pmos w=8u l=1u ng=1 m=1

* IREF release
* While REL is low the copy's current goes to VSS, so the pin carries nothing while the
* loop charges X and Cc. The pass current during that charge exceeds the final current
* by Cc dX/dt. REL ramps slowly through CASP, so the current moves over to the pin in
* a few microseconds with the loop already holding X.
* a quarter of the W/L of XCK, and off once REL is at VDD above SC
XCD VSS REL SC VDD sg13_lv_pmos w=2u l=1u ng=1 m=1

* PMOS cascode bias
* long and narrow, so its VSG exceeds the cascodes' by the pass VSD
XPB CASP CASP VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 m=1
* an eighth of the W/L of XNB, about 35 nA
XNC CASP BIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 m=1

* enable pull-up
* Long, so the gate rises over about 1 us when EN falls. At l=0.5u the gate's fast rise
* coupled through the copy's overlap into SC, and IREF spiked to 637 nA for about 10 ns
* at typical before the dump took it.
XEN GATE EN VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1

* indirect compensation
* The current through Cc reaches the gate through XK2 with the sign of Miller
* compensation, and Cc no longer ties the gate to X, so the right-half-plane zero
* is gone and no Rz is needed.
* 4 pF holds the unity-gain frequency near 190 kHz at fast
XCC X FOLD2 cap_cmim w=51.6u l=51.6u m=1

* Pass gate coupling, by hand at typical, 1.2 V, 27 C
* To VDD (sources, wells, gate-source):
*   XP and XC, cgs + cgb + cgsol, 2 x 1090 fF       2180 fF
*   XL2 and XEN drain junctions                     3 fF
* To nodes that stay put when VDD moves:
*   XK2 drain, cgdol to CASN and junction to VSS    3.6 fF
*   XEN cgdol to EN                                 0.1 fF
*   wiring, estimated (the extraction now adds it)  5 fF
* Through the load mirror, MIRROR's share off VDD (XK1 drain 3.6 fF and wiring
* 2 fF) reaches the gate as XL2 current, as if tied to it   5.6 fF
* XP and XC overlaps go to SP and SC (2 x 14.4 fF), which follow CASP. CASP has
* 10 fF off VDD against gm of XPB, so it lags VDD by 24 ns, 2.4% of a 1 us edge   0.7 fF
* Sum 15 fF, 0.7% of 2.18 pF, so a 180 mV edge moves VSG by about 1.3 mV and IREF
* by about 3% before the loop takes over.
*
* Second pole
* Cc works into the source of XK2 instead of the gate, so the gate carries no Cc.
* The gate pole is gm2 Cc / (C1 (Cc + C2)), with C1 of 1.9 to 2.6 pF, C2 of about
* 0.4 pF at X (trim string, XPK drain, wiring) and Cc of 4 pF. At 00000 and 70 C,
* gm2 is 4.3 uS at slow and 5.1 uS at fast, which puts it at 320 and 360 kHz
* against unity-gain frequencies of 80 and 195 kHz. Cc in series with 1/gmc of XK2
* (gm + gmb, 2.1 to 3.6 uS) adds a left-half-plane zero at gmc/Cc, 85 to 140 kHz.
* The mirror pole is near 1.4 MHz and the cascode poles at FOLD1, SP and SC are
* above 10 MHz.

.ends converter
