Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the specification and the plan alone. They reported only faults they could show with a failing case. The plan was fixed as below, and each finding names the testbench or run that now covers it. A later reading of the plan against the specification added L1, and a reading of the landed circuit and its waveforms under mismatch added M1 to M4. A second review of the landed circuit, against the plan's second phase, added M5, M6, S1, L2 and N1, and a reading of its EN transients against the plan's power-down mode added W1 to W3. Drawing the converter and the trim resistor added D1 and D2, one line for the matching of each, and drawing the bandgap OTA and the start-up added D3 and D4. The review of the third phase found T1 to T5, of which T1 and T3 are closed here with the blocks drawn, and a reading of the landed testbenches against it added F2 and C1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Converter at fast or slow, 70 C, word 00000. Long pass and copy devices (L of 8 um or more) put 1 to 3.5 pF on the pass gate and gm2 falls to 3 to 4.5 uS, while the first-stage tail copied from PG raises gm1. The second pole and 1/(Rz C1) fall to twice the unity-gain frequency or less and Rz gm2 drops below 1, giving 5 to 40 degrees.
     - high
     - Compensation sized at the worst corner. Cc is 4 pF of cap_cmim, pass and copy use L = 4 um (C1 of 0.8 to 1.0 pF), and Rz is 8 rppd units (Rz gm2 = 1.58 at slow, 70 C, word 00000). S1 later moved Cc off the pass gate, which removed Rz and its zero.
     - converter_loop at every corner and at both supply and temperature ends, for words 00000, 10000 and 11111, printing gm2, C1 and the unity-gain frequency beside the phase margin.
   * - R2
     - Bandgap core with R3/R1 = 11.5 and a 135 kOhm unit. The npn13G2 card gives dVBE/dT near -1.45 mV/K, so the slope overshoots to 470 to 630 ppm/C, and one unit moves the slope by 83 to 90 ppm/C and VREF by 11%.
     - high
     - One rhigh unit of 35.3 kOhm. R1 is 8 units, R2 = R3 are 61 and R4 is 35, and one unit moves the slope by about 21 ppm/C and VREF by about 2.8%.
     - drift at every corner at 1.14, 1.2 and 1.32 V, function at typical, and the unit-step run outside CI (make unit-steps, recorded in the unit-step table).
   * - R3
     - Trim with 58 fixed units of 73. Word 11111 puts five switches of up to 2 kOhm in series and open-switch leakage at 70 C adds more, leaving -20.2% against the 20% limit.
     - medium
     - 47 fixed units and segments of 16, 8, 4, 2 and 1 units of 38.7 kOhm, so word 10000 is 62 units, the span is -24% and +26%, and one step is 1.6%.
     - trim at every corner (span_pct both ways).
   * - R4
     - Trim step from 10000 to 01111. The step adds one unit, so IREF starts 1.6% above its final value, and a gate kick of 1.7 mV in the same direction gives about 7% against the 5% limit.
     - medium
     - Budget of 1.0 mV at the pass gate, a 3 pF reservoir at the top of the trim section, weak long-L switch drivers, and a filtered supply for the drivers.
     - trim_step at every corner and at both supply and temperature ends, printing the signed peak (peak_pct_signed).
   * - R5
     - Leakage into PG at fast, 70 C. Only the OTA's gm (about 3 uS) balances it, so each nA moves VREF by 1.5 to 2 mV, and a minimum kick NMOS leaks about 1.5 nA.
     - medium
     - The kick NMOS and the EN pull-up PMOS are two long devices in series each, and a keeper reverses the upper kick device in operation. The net current into PG is 8 pA at fast, 70 C, 1.32 V.
     - drift at every corner at all three supplies, printing the start-up's current into PG at 70 C (startup_pg_70c_na).
   * - L1
     - Bandgap core layout with a guard ring cut for routing, so part of an NMOS N+ area lies 25 um from the nearest substrate tie, or a Metal1 line wider than 0.3 um running 2 um beside another at 0.20 um. If the kit's deck omits or only partly codes either rule it reports no error, and the core ships with a latch-up or spacing fault. The plan relied on the kit's deck alone.
     - medium
     - No own script, because the kit's KLayout DRC deck that sign-off runs on the drawn core codes both rules with the specification's values, and the project writes no check that sign-off makes. Its rule files were read: the latch-up section (7.2) codes LU.b at 20 um, flagging N+ active in the substrate that has no P+ tie within 20 um. The Metal1 section codes M1.e (0.22 um beside a line wider than 0.3 um over a run above 1 um) and M1.f (0.6 um where width and run pass 10 um), the Metal2 to Metal5 section Mn.e (0.24 um beside a line wider than 0.39 um over a run above 1 um) and Mn.f, and the TopMetal2 section TM2.bR (5 um beside a line wider than 5 um over a run above 50 um), a recommended rule that sign-off turns on. The core uses no TopMetal2.
     - DRC in ``signoff run signoff/bandgap_core.toml``, zero errors required.
   * - M1
     - Bandgap under mismatch at typical, 30 seeded samples. VREF drift averaged 91 ppm/C with a sigma of 88 (355 mean plus 3 sigma against the stretch row's 100), and VREF spread by 27 mV one sigma with no trim for it. The core mirror (8 um2 a device) and the npn pair, whose instances the kit draws with a 10% area sigma each, set the drift spread, and the OTA offset, the mirror, the npn pair and the rhigh units the VREF spread.
     - high
     - Resized from a contribution table by device group: Q1:Q2 as 4:32 npn13G2 instances, each mirror branch as two w=4u l=24u halves, OTA pair w=12u l=12u with w=2u l=30u loads, and a rhigh unit of w=1u l=23.77u at the same resistance. Drift is 33.8 mean and 98.6 mean plus 3 sigma on the schematic core, and 114.2 mean plus 3 sigma with the core extracted (stretch row, pending until M5). VREF spreads by 7.2 mV, so the own row for VREF under mismatch (582 to 618 mV for mean minus and plus 3 sigma) is missed at 580.6 to 624.0 mV on the schematic core and 579.0 to 624.7 mV with the core extracted after four attempts and stood in the pending list until M5. The npn pair alone gives 8.7 mV.
     - drift (vref_drift_mismatch) and function (vref_mismatch) over 30 samples at typical, and the contribution table (``make mismatch-table``, outside CI).
   * - M2
     - Start-up after the 10 us supply ramp. The kick pulled PG down with 6 to 14 uA before the core had headroom, and VREF peaked at 875 mV at typical, 961 mV at slow (1.32 V, 70 C) and 746 to 755 mV at fast, so every bias on the die briefly ran 1.25 to 1.6 times its value.
     - medium
     - The kick is an eighth of the current of a long NMOS gated by the VREF detector (17 to 81 nA), which the OTA overcomes as soon as the core runs. The detector's trip point is unchanged. The function testbench prints the peak above the final value as vref_peak_pct.
     - function at every corner and at both supply and temperature ends (own row startup_peak, at most 10%).
   * - M3
     - Trim under mismatch, 30 samples. Into the sink every sample trimmed to within 2.5%, but the copy held at VDD - 0.3 V missed by 8 to 13% in 9 of 30 samples at fast and 10 at slow, because it was a second instance with its own mismatch draw, trimmed with the word chosen on the first.
     - medium
     - The trim testbench holds one instance, searches the word on it, and swaps its load between the sink and VDD - 0.3 V, so every trimmed figure comes from the die whose word was chosen.
     - trim at every corner over 30 samples (own row iref_trimmed_mismatch, at most 5% for every sample).
   * - M4
     - Operating point under mismatch. Slow sample 19 lost its operating point at 1.32 V and 0 C after the 1.14 V points. Gmin and source stepping failed with singular matrices at rhigh string nodes, and ngspice fell back to a transient operating point that was still running after 10 minutes, which in CI is a time-out.
     - high
     - A failed operating point now stops the run at once (``optran 1 1 1 0 0 0`` in both configurations). The trim testbench reaches every supply and temperature end by a temperature sweep from 27 C and 1.2 V with the supply moving along it, so each point starts from the one before, and the drift testbench sweeps outwards from 27 C. The word search was one DC sweep through all 32 words. With the core extracted the first point of each sweep, a fresh operating point, still failed in 5 of 90 trim samples (3 at slow, 2 at fast) and 1 of 30 drift samples. M6 removes those losses.
     - trim over 30 samples at every corner and drift over 30 samples at typical, in CI (own row iref_trimmed_mismatch). Every nominal run converges.
   * - M5
     - VREF under mismatch, function testbench over 100 seeded samples at typical, 1.2 V, 27 C. VREF sigma 8.34 mV around 602.6 mV, so mean minus and plus 3 sigma span 577.6 to 627.6 mV against the own row's 582 to 618. The npn pair alone gives 8.7 mV, because the kit draws each instance's area with a 10% sigma whatever its Nx, and only the count of instances averages it.
     - high
     - Q1:Q2 as 16:128 npn13G2 instances in a 9 by 16 common-centroid array with Q1 spread symmetrically over its middle, the OTA pair at four times its area, R1, R2 = R3 and R4 retuned to 9, 79 and 46 units of a w=1u l=20u rhigh unit for zero slope at 599.4 mV, and 0.6 pF on VA against the power-up overshoot that the larger pair brought. The core is 23,543 um2. VREF sigma is 5.03 mV over 100 samples with the core extracted (584.7 to 614.9 mV), and the npn share fell to 4.0 mV.
     - function over 30 samples at typical in CI (own row vref_mismatch), drift over 30 samples (stretch row vref_drift_mismatch), and the 100-sample run recorded in the mismatch table (``make mismatch-table``, outside CI).
   * - M6
     - Trim testbench over 30 samples at every corner with the core extracted. Slow samples 5, 11 and 26 and fast samples 19 and 30 lost the fresh operating point that starts the word sweep (slow sample 5: "singular matrix" at an internal node of an rhigh unit, then gmin and source stepping failed), so the row had missing samples and could not be met.
     - high
     - The plain Newton start fails on this netlist in every sample, and gmin stepping then loads each of about 1,800 nodes with a conductance that draws several times the core's current. The loaded circuit holds more than one solution, and the stepping stalls on a branch that ends, in a way that rounding decides (the failures chapter has the evidence). The trim testbench now measures in power-up transients and takes no DC operating point, each reading checked as settled. The drift testbench takes its 27 C operating point from a power-up, copies it into nodesets and sweeps from there with KLU. The AC, noise and transient testbenches take their operating point from a 200 us power-up from zero (``optran 0 0 0 0.2u 200u 0``, no Newton, gmin or source stepping), and the model testbench reads its 32 words from the trim testbench's word sweep.
     - trim over 30 samples at every corner (own row iref_trimmed_mismatch), drift over 30 samples (vref_drift_mismatch) and function over 30 samples (vref_mismatch), every sample run, in CI.
   * - S1
     - Supply stepped from 1.14 to 1.32 V and back, each edge in 1 us through the 10 Ohm source, EN and TRIM4 following it, word 10000, IREF into the sink. IREF moved by +56% and -60% at typical, +43% and -46% at slow and +76% and -79% at fast, while VREF moved by 1.5%, because Cc and Rz tied the pass gate to X above the loop's bandwidth and the edge landed on the pass and copy PMOS' source-gate voltage.
     - high
     - Indirect compensation: Cc runs from X to the source of a cascode in the first stage's output branch, so the gate couples to VDD alone and the right-half-plane zero and Rz are gone. The pass and copy PMOS are 8 um long and cascoded at one drain voltage. The converter file budgets the gate's coupling to nodes other than VDD by hand (about 15 fF, 0.7% of 2.18 pF) and derives the second pole again. In one ``signoff run signoff/tsubiasref.toml`` IREF moved by at most 4.40% (fast, 70 C) and settled within 1% in at most 6.59 us (slow, 0 C), and the converter kept at least 55.2 degrees (fast, 1.32 V, 70 C, word 00000).
     - supply_step at every corner at 0 and 70 C (own rows iref_supply_step_peak, at most 10%, and iref_supply_step_settling, at most 20 us), converter_loop at every corner and end, and trim_step.
   * - L2
     - Layout description and layout script claimed that LVS compares no resistor bodies. With the schematic's R1 units at l=20u, ``signoff run signoff/bandgap_core.toml --only lvs`` failed on "XR1_1 is rhigh W=1 L=160 in the schematic and W=1 L=190.16 in the layout", and one R1 unit at 21.4u instead of 23.77u failed on L 187.79 against 190.16, since LVS compares a series string as one device whose length is the sum of its units.
     - medium
     - Both texts now say that LVS compares resistor W and L, a string as one device. The script still reads every size from the schematic, so the sizes have one source.
     - LVS in ``signoff run signoff/bandgap_core.toml`` and its planted fault (one rhigh unit dropped).
   * - N1
     - ``make sim`` on a fresh clone, as a new user would run it. Every row stopped with "layout of bandgap_core: there is no file build/gds/bandgap_core.gds", because the target did not build the GDS that the configuration reads.
     - high
     - The sim target depends on ``make gds``.
     - the unit test that runs ``make sim`` in a copy of the tracked files with no build folder.
   * - W1
     - EN low for 100 us with the supply up, then high, word 10000, IREF into the sink. IREF peaked 68% above its final value at typical, 51% at slow and 101% at fast, while VREF peaked by 0.6 to 1.9%. After the function testbench's 10 us supply ramp IREF peaked 58%, 39% and 85%. The converter ran as soon as the core started, while VREF and its own bias were still rising, and every amplifier biased from IREF would see 1.4 to 2 times its current for tens of microseconds at each wake-up.
     - high
     - IREF copies the pass current, and while X rises the pass current carries Cc dX/dt on top of X/R. Charging X's 4.4 pF by 0.6 V with at most 10% of 250 nA takes at least 106 us, so the plan's slew-limited or clamped pass gate cannot meet both the peak and the 100 us wake-up. The pass device therefore runs from the start, and a PMOS on the copy cascode's source (XCD) sends the copy's current to VSS until REL, a ramp made in the start-up, passes the cascode bias. REL is held at VSS while EN is low or VREF is under the detector's trip point, and a copy of the core current then charges 0.7 pF, so it ramps only once the core runs and moves IREF to the pin 11 to 38 us after the detector falls, with the loop holding X (the ramp source XR1 became w=0.25u l=16u when the drawn converter showed a 26% peak at fast, 1.14 V, 0 C with the first w=0.15u l=8u, as Design failures, Power-down and wake-up records). The kick was made stronger (XM20 at l=32u) to bring the wake-up at ss, 1.14 V, 0 C from 95 to 85 us. In one ``signoff run signoff/tsubiasref.toml`` with the converter and the trim resistor extracted, IREF peaked at most 0.60% above its final value on wake-up and 0.31% after the supply ramp (fast, 1.14 V, 0 C), VREF 1.65% and 1.96% (typical, 1.32 V, 0 C), and both outputs settled within 1% in at most 87.2 us after EN rose (slow, 1.14 V, 0 C, after 2 us low).
     - enable at every corner and end (own rows wake_time, wake_iref_peak and wake_vref_peak), function at every corner and end (own rows powerup_iref_peak and startup_peak), and the planted fault fault_converter_release (the dump's gate typed EN instead of REL), which fails wake_iref_peak in all 12 of its runs.
   * - W2
     - The start-up's VREF detector and kick ran from EN, which sourced up to 0.57 uA during the kick and about 50 nA in operation. An EN driven through a resistance, or from another supply domain, changed the start-up.
     - medium
     - EN drives one inverter and the converter's gate pull-up, and nothing else. The detector and kick draw from VDD through a PMOS switch that EN opens, and a second inverter drives the PG hold pair. The NMOS gates leak most (a w=0.15u l=1u NMOS draws 1.09 nA into its gate at ff, 1.32 V, 70 C), so the inverter's NMOS is 0.13 um long. In the same run the current into EN was at most 0.20 nA (fast, 1.32 V, 70 C). The supply's ripple now reaches the detector, which the PSRR testbench had kept off EN, and VREF's rejection at 100 Hz fell from 60.3 to 53.7 dB at the fast corner (stretch row, at least 40 dB), and is 53.8 dB with the converter and trim resistor extracted.
     - enable at every corner and end (own row en_current, at most 1 nA with EN high and with EN low).
   * - W3
     - The EN testbench timed only VREF (22.1 to 53.4 us) from a single EN pulse, and the supply current with EN low (0.28 nA slow, 2.25 nA typical, 39.0 nA fast) carried no row, so neither the wake-up nor the off state was defined.
     - medium
     - The EN testbench starts from the running reference and holds EN low for 1 ms, then for 2 us, with the word moved to 01111 and back while EN is low. It prints the wake-up time until IREF and VREF both stay within 1% of their final values, their peaks above those values, the stop time, the supply current with EN low at both words, the current into EN in both states and the largest IREF with EN low. The model testbench takes its start and stop times from it at each corner. In the same run the supply current with EN low was at most 44.5 nA (fast, 1.32 V, 70 C) and 2.87 nA at typical, 1.2 V, 27 C, and IREF with EN low at most 0.13 nA.
     - enable at every corner and end (own rows wake_time, off_supply_current, off_supply_current_typical, en_current and off_iref), and the model testbench (start_us and stop_us, model_agreement).
   * - D1
     - The converter as a schematic. IREF is the copy of the pass current, so the ratio of XC to XP is IREF's ratio to the trimmed current, and the first-stage pair's offset and the load mirror's error move X against VREF. A gradient across unmatched halves would move IREF by the same share.
     - medium
     - layout/converter.py draws XP and XC, XN1 and XN2, and XL1 and XL2 each as two equal fingers in the order A B B A with a dummy at each end of the row, so each pair shares a centroid, and Cc as one cap_cmim beside the rows. Every size and net is read from the schematic. DRC shows no violation, LVS matches 26 devices and 9 ports, the extraction adds 431 fF of wiring, and the block takes 7,161 um2. With the converter extracted the loop's phase margin is at least 54.6 degrees (fast, 1.32 V, 70 C, word 00000).
     - signoff/converter.toml: DRC, LVS, extraction, the row converter_phase_margin_extracted at every corner and end, and the planted fault fault_converter_layout (the second half of each matched row drawn A B B B), which LVS catches. signoff/tsubiasref.toml simulates the extracted converter in every testbench.
   * - D2
     - The trim resistor as a schematic. The trimmed IREF is VREF over the string of the word, so each segment must keep its ratio to the fixed string, and a gradient along segments grouped apart from the fixed string would move that ratio.
     - medium
     - layout/trim_resistor.py puts all 79 rppd units in one row with two dummies at each end, every segment's units spread among the fixed string's, so the centroids of RS16 to RS2 lie within 0.01 unit pitch of the fixed string's (RS1, one unit, within 0.51 pitch). The reservoir and filter capacitors lie over the row. Every count is read from the schematic's unit lines. DRC shows no violation, LVS matches 106 devices and 8 ports, the extraction adds 913 fF of wiring, and the block takes 7,818 um2. With the trim resistor extracted the trimmed IREF error is at most 1.53% (fast).
     - signoff/trim_resistor.toml: DRC, LVS, extraction, the row iref_trimmed_extracted at every corner, and the planted fault fault_trim_layout (every switch's drain on its segment's top line), which LVS catches. signoff/tsubiasref.toml simulates the extracted trim resistor in every testbench, and fault_trim_segment_weight redraws the trim resistor from the patched schematic.
   * - D3
     - The bandgap OTA as a schematic. Its offset reaches VREF about six times, and its share of VREF's spread under mismatch is 1.9 of about 5.0 mV one sigma. No simulation sees a gradient across the pair, so a drawn pair with split centroids would pass every row.
     - medium
     - layout/bandgap_amplifier.py draws XM7 and XM8 as one four-gate device in the order XM7, XM8, XM8, XM7 on a shared source, with a short dummy at each end, and stops unless both devices have as many fingers and one centroid taken from the placed gates. The load and tail mirrors stand side by side with dummies, the tail mirror beside the NWell, and XCA lies over the pair covering the same length of one finger of each device. Every size and net is read from the schematic. In the clean-clone CI run of commit 4ab7b1b DRC shows no violation, LVS matches 8 devices and 5 ports, the extraction adds 328 fF of wiring, and the block takes 2,928 um2. With the OTA extracted the bandgap loop's phase margin is at least 60.4 degrees (slow), and with every block extracted at least 59.0 degrees (fast, 1.14 V, 0 C).
     - signoff/bandgap_amplifier.toml: DRC, LVS, extraction, the row bandgap_phase_margin_extracted at every corner, and the planted fault fault_bandgap_amplifier_layout (the pair's strip chain started on the source, so one XM7 finger has drain and source on TAIL), which LVS catches. signoff/tsubiasref.toml simulates the extracted OTA in every testbench.
   * - D4
     - The start-up as a schematic. The detector's pull-up XM11 has its body on ENV, the supply that EN switches, so it cannot share the VDD well, and PG, the core's gate, runs beside nets that lag VDD on a supply edge.
     - medium
     - layout/startup.py draws the start-up in four rows, with XM11 alone in an NWell of its own tied to ENV, 2.0 um above the VDD well, and XCR over the rows. PG keeps a free track and column from every other net, which brought its coupling to REL from 18 fF in the first drawing to under 1 fF. In the clean-clone CI run of commit 4ab7b1b DRC shows no violation, LVS matches 19 devices and 6 ports, the extraction adds 287 fF of wiring, and the block takes 1,926 um2. With the start-up extracted VREF settles within 1% in at most 65.5 us (slow), and with every block extracted the wake-up takes at most 93.4 us (slow, 1.14 V, 0 C), against 87.2 us before.
     - signoff/startup.toml: DRC, LVS, extraction, the row startup_extracted at every corner, and the planted fault fault_startup_layout (the gap between the two NWells set to zero, which shorts ENV to VDD), which LVS catches. signoff/tsubiasref.toml simulates the extracted start-up in every testbench.
   * - T1
     - Row vref_mismatch over its 30 samples at typical gave 585.40 to 617.81 mV against 582 to 618 mV, 0.19 mV from the upper limit. Extracting the OTA renumbers its devices and so redraws its mismatch in every sample, and from its share the upper bound moves by about 1.4 mV one sigma, so about one correct layout in four would have failed the row.
     - high
     - The row takes 100 samples, read by the vref testbench at the operating point after a 200 us power-up. It gives each sample the same VREF as the power-up testbench (591.07 and 605.44 mV for samples 1 and 2 in both) in about half the CPU time. With the OTA and the start-up as schematics the 100 samples gave 584.70 to 614.86 mV (the first 30 of them 585.40 to 617.81 mV), in 798 s of CPU on 4 cores, against about 510 s for 30 samples of the power-up testbench. In the clean-clone CI run of commit 4ab7b1b, with all five blocks extracted, the row gave 585.61 to 614.69 mV, 3.6 mV and 3.3 mV from the limits, and the whole CI took 159 core-minutes of CPU. In the clean-clone CI run of commit d9cd565, with the VREF testbench on KLU and its power-up in steps of up to 1 us, the row gave the same 585.61 to 614.69 mV, and the whole CI took 155 core-minutes.
     - vref over 100 samples at typical in CI (own row vref_mismatch), and the zero-state unit test of the vref testbench.
   * - T3
     - The plan gave the OTA and the start-up 0.003 mm2, while the OTA alone holds about 1,330 um2 of gate and the start-up's 40 um devices need a strip about 45 um tall.
     - medium
     - The budget is 0.005 mm2 for both. The OTA's first drawing took 3,585 um2, and with the tail mirror beside the NWell it takes 2,928 um2. The start-up takes 1,926 um2, so both take 4,854 um2.
     - the area that signoff/bandgap_amplifier.toml and signoff/startup.toml report in CI.
   * - T4
     - Seven configurations run one after another would pass 30 minutes, and extracting more blocks slows the main configuration's testbenches.
     - medium
     - The block configurations run side by side with the main one and the unit tests (``make test``). One trim run at typical with all five blocks extracted, run by hand from its run folder, took 47 s of CPU with the word swept through all 32 words (the deck of commit 7be1da7), and 32 s with the word searched by successive approximation, its power-ups paced by two capacitors that follow a sine and a cosine, and its end runs with the word a DC source (the deck of commit d9cd565), choosing the same word. On this machine the clean-clone CI run of commit 7be1da7 took 33.5 minutes and 241 core-minutes; after the testbench changes recorded in doc/failures.md the run of commit d9cd565 took 22.3 minutes and 155 core-minutes (9,134 s user and 148 s sys), with every configuration ending as before. Counted from single runs, the trim testbench, the converter loop, the drift, EN and VREF testbenches, the model testbench, the DRC of each block and the unit tests take most of it.
     - a clean-clone run of .ci/run, with its time.
   * - F2
     - Once a block's layout is named in a configuration, a fault patched into its schematic reaches the simulation only through a GDS redrawn from that schematic. A fault whose build did not redraw the block, or a script that kept a size of its own, would leave the extracted netlist unchanged and the fault uncaught.
     - medium
     - Every circuit fault of signoff/tsubiasref.toml builds with ``make generated gds``, which types out the units and redraws every block from the patched schematics, and every block's script reads its sizes, counts and nets from its schematic, as the configuration says above the faults. In the clean-clone CI run of commit 4ab7b1b, with all five blocks extracted, fault_converter_compensation failed converter_phase_margin in all 36 of its runs (2.4 to 14.3 degrees), fault_trim_segment_weight failed model_agreement at every corner (14.6%), and fault_converter_release failed wake_iref_peak in all 12 of its runs (1,351 to 1,912%).
     - the three circuit faults of signoff/tsubiasref.toml in CI, with all five blocks extracted.
   * - C1
     - ``make crossings`` stopped at once with "KeyError: 'deck'", since the model's command bench, which has no deck, had joined the configuration, and the crossings table still showed the converter before its new compensation.
     - medium
     - The script takes decks only from the benches that have one, stops with a message when a bench that it runs has none, and names in the table's header the blocks that the configuration extracts. tests/test_crossings.py reads the committed configuration and a few written for the test. The table was regenerated with all five blocks extracted. Every row held at every crossing, the least converter phase margin being 54.7 degrees at ff, 1.14 V, 70 C, the least bandgap phase margin 59.0 degrees at ff, 1.14 V, 0 C, and the longest wake-up 77.3 us at ss, 1.32 V, 70 C.
     - the unit test in CI, and ``make crossings`` outside CI (the crossings table).
