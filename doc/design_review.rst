Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the specification and the plan alone. They reported only faults they could show with a failing case. The plan was fixed as below, and each finding names the testbench or run that now covers it. A later reading of the plan against the specification added L1.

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
     - Compensation sized at the worst corner. Cc is 4 pF of cap_cmim, pass and copy use L = 4 um (C1 of 0.8 to 1.0 pF), and Rz is 8 rppd units (Rz gm2 = 1.58 at slow, 70 C, word 00000).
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
     - An own klayout.db script measures LU.b and the wide-line spacing rules on the finished layout and fails on any violation, tested on one small violating shape per rule and run in CI.
     - Not built yet. It comes with the core layout and stands in the pending list (bandgap_core_layout_rule_script).
