# Design failures

Each entry is a failure met while the design was brought up at typical, checked at the slow and fast corners, run under mismatch and drawn, with its cause and the fix now in the design, the testbench or the layout script. Where a later change replaced a fix, the entry says so.

## Bandgap

**OTA offset of 3 mV.** The OTA load PMOS (w=1u l=2u) sat 85 mV away from PG, which gave a systematic offset that moved VREF by about 16 mV. The loads were made w=1u l=10u, at the current density of the core mirror, and the offset fell to about 0.3 mV. The mismatch resizing later made them w=2u l=30u at the same density (0.22 mV).

**Cycling after EN went high.** The bandgap loop had 43 degrees of margin at a crossover near 1.2 MHz, and after the start-up kick it cycled between overdrive and collapse. A 1 pF cap_cmim from PG to VDD set the dominant pole (74 degrees at typical), and it settled in about 8 us. Since the mismatch resizing, about 580 um2 of mirror gate on PG sets that pole and the capacitor is gone (57 degrees worst).

**Start-up leakage of 1.7 nA out of PG at fast, 70 C.** DETECT sits about 30 mV above VSS there, and the two stacked kick NMOS still leaked. Longer or narrower devices barely helped, because narrow lv NMOS have a lower threshold. A minimum keeper PMOS now lifts the node between the two kick devices to VDD in operation, which reverses the upper device, and the net current into PG is 8 pA. The kick stack is now driven from the current-limited node MIRROR (see the start-up overshoot below), and the keeper still works the same way.

**34 kOhm resistor unit over budget.** At the counts that gave zero slope, the branch current was 0.507 uA and the bandgap drew 1.915 uA. The unit was made 35.3 kOhm (w=0.5u l=10.8u) with the same ratios, which gives 0.483 uA a branch. The mismatch resizing kept that resistance in a unit twice as wide (w=1u l=23.77u).

**Operating point on a wrong solution.** After gmin stepping a `.op` of the bandgap alone landed with KICK above VDD and the branch current 6% high. The testbenches give the main nets a `.nodeset` and every DC or AC figure is printed beside the core current (the Q1 collector current at first, now the core's supply current, see below).

## Converter and trim

**Trim switches leaking at longer L.** lv NMOS switches with L of 0.5 to 1 um leaked 6 to 17 nA at ff, 70 C, because VT falls as L grows. The switches use L=0.13u (VT near 0.38 V), which leaks 314 pA.

**Wide single finger changed model bin.** A single-finger PMOS of W of 24 um or more falls into another bin with VT 60 mV higher. The pass and copy devices use ng=2.

**Trim-step spike of 226% within 1 ns.** Minimum-L switch drivers drew a crowbar current of 384 uA through the 10 Ohm supply, and the copy drain capacitance coupled that step into IREF. The drivers are now weak long-L inverters with a small first stage.

**Trim-step spike of 5.7% within 0.1 ns.** With the weak drivers, the 1 ns pin edges still pushed about 10 uA of displacement current through the driver PMOS gates into VDD. The 100 uV bump on the 10 Ohm supply reached IREF through the copy drain capacitance (about 11 fF) as a 9.7 nA spike, while the copy's channel current moved by less than 0.1 nA. The drivers now run from VDRV, a local supply behind one rppd unit and 1 pF of cap_cmim, and the peak after the step is the 1.7 to 2.0% of the step itself.

**Testbench sink too low.** A sink with its gate on the pin sat at 0.2 V because long-L lv NMOS have a low VT. The bench sink is a low-voltage cascode mirror (input at 0.3 to 0.4 V) with its own cascode bias.

**IREF moved by 52 to 79% on a supply edge.** With Cc and Rz from the pass gate to X, the gate followed X above the loop's bandwidth, so a 1.14 to 1.32 V supply step in 1 us landed on the source-gate voltage of the pass and copy PMOS. IREF moved by +56% and -60% at typical. A capacitor from the gate to VDD would have needed about 240 pF. Cc now runs from X to FOLD2, the source of a cascode (XK2) in the first stage, so its current reaches the gate with the Miller sign while the gate couples to VDD alone. The right-half-plane zero is gone with it, and so is Rz. The pass and copy PMOS are 8 um long (about 1.09 pF of gate each on VDD for the same 14 fF of overlap) and cascoded at one drain voltage, which keeps IREF's node off the gate. The gate's coupling to nodes other than VDD comes to about 15 fF, 0.7% of its capacitance, and the converter file carries the budget. IREF now moves by under 5% and settles in under 6 us.

**First cascode bias too low.** With XKB at l=8u, XPB at l=8u and w=2u cascodes, the input pair kept only 66 mV of drain voltage and the pass device 0.09 to 0.12 V at typical and 1.14 V. XKB is now l=32u, the NMOS cascodes w=4u and XPB l=16u.

**Converter loop below its sweep.** The cascoded first stage raised the loop gain to about 76 dB with its dominant pole near 10 Hz, at the converter loop testbench's lowest frequency, and the slow corner at 0 C read "loop phase -45.8 deg at the lowest frequency". The sweep now starts at 0.1 Hz.

**IREF supply-step peak past 10% with VREF unloaded.** Every testbench carries 1 pF on VREF, which the operating conditions gave only as a maximum. Runs of the whole IP with every block extracted, outside the testbenches and not kept, put the same supply edges on an unloaded VREF, and IREF peaked past the iref_supply_step_peak limit. VREF's source resistance is R4, about 1.3 MOhm, and the 1 pF is the only filter between the mirror's supply-coupled current and the converter's input. Not fixed in the circuit: the operating conditions make 1 pF on VREF a minimum as well as a maximum.

**Trim-step peak past 5% with skewed or slow pin edges.** The trim_step testbench switches the five pins together on 1 ns edges. In runs outside the testbenches, not kept, TRIM4 falling 1 ns after TRIM3 to TRIM0 rise, or every pin on slower edges, took the word through 11111 on the way from 10000 to 01111, and the peak passed 5% at the fast corner. Every switch closes in 11111, the 3 pF reservoir at T16 discharges, and the loop hands its recharge to IREF. Not fixed in the circuit: the operating conditions ask for the five pins to change together on 1 ns edges.

## Power-down and wake-up

**IREF overshoot of 51 to 101% on wake-up.** With EN low for 100 us and then high, IREF peaked 68% above its final value at typical, 51% at slow and 101% at fast. The converter ran as soon as PG fell, and while its loop slewed X up, the pass current carried the charge of Cc and X, which IREF copies. A release of the pass gate alone cannot help, because charging 4.4 pF by 0.6 V with at most 25 nA above the final current takes 106 us. The copy's current now goes to VSS through a dump PMOS on the copy cascode's source until REL, a slow ramp that starts once the detector has fallen and the core current flows, passes the cascode bias. With the dump's gate on EN instead of REL (the planted fault), IREF still peaks by up to 120%.

**PG lifted as the release ramp ended.** The first ramp source was a w=0.5u l=48u PMOS on PG. As REL neared VDD it entered triode, its channel charge moved onto REL and PG rose by about 1 mV, so the core current dipped by 1% and VREF by 0.6% 10 us after IREF had settled. A w=0.15u l=8u device with 0.7 pF instead of 0.4 pF gives the same ramp with a twentieth of the gate.

**IREF peak of 26% on wake-up with the converter extracted.** With the drawn converter, EN rising after 1 ms low at fast, 1.14 V, 0 C gave an IREF peak of 25.9% (5.1% at typical, 1.14 V, 0 C), where the schematic had given 0.63%. The ramp had released IREF only 1.9 us after VREF settled. As XCD lets go, SC rises with REL, and through the copy's gate-source capacitance it lifted the pass gate, so X dipped by 77 mV and the loop's recovery drove the pass gate 8 mV below its final value. The w=0.15u l=8u ramp source had its narrow channel's threshold spread the ramp from 7.6 us after the detector at fast to 25 to 34 us at slow. Each fix was tried in the EN testbench at the four cold points (fast, typical and slow at 1.14 V, fast at 1.32 V) and in the PSRR testbench (a blank cell was not run):

| Ramp source and capacitor | Largest IREF peak | Wake-up, slow, 1.14 V, 0 C | IREF per volt of VDD at 100 kHz, typical and slow |
|---|---|---|---|
| w=0.15u l=8u, 0.7 pF (first) | 25.9% | 86.2 us | 0.74 %/V at typical |
| w=0.15u l=8u, 0.86 pF | 6.7% | 92.1 us | |
| w=0.15u l=8u, 0.94 pF | 1.8% | 95.3 us | 1.0 and 6.7 %/V |
| w=0.15u l=8u, 1.0 pF | 0.58% | 98.6 us | |
| w=0.5u l=32u, 0.7 pF | 0.24% | 88.1 us | 20.3 and 29.7 %/V |
| w=0.3u l=24u, 0.7 pF | 0.20% | 95.3 us | 9.6 and 16.0 %/V |
| w=0.25u l=16u, 0.7 pF (now) | 0.60% | 87.2 us | 5.9 and 12.2 %/V |

A larger capacitor fixes the peak only by bringing the slow wake-up near its 100 us. A wider source spreads the ramp less, but its gate couples REL into PG. After the release REL follows VDD through the source in triode, and at 100 kHz it lags, so a large gate moves PG against VDD and every PG-biased current with it. XR1 is now w=0.25u l=16u, which releases IREF 11 to 38 us after the detector falls. In the EN testbench at every corner and end the peak is then at most 0.60% and the wake-up at most 87.2 us, and after a supply step IREF settles within 7.9 us (7.1 us before).

**Wake-up of 95 us at ss, 1.14 V, 0 C.** With the kick of the power-up design (XM20 at l=40u) the core took 30 us after EN rose only to pull PG into conduction, and IREF settled 95 us after EN rose, against 100 us. At l=20u the wake-up took 69 us, but VREF overshot by 7.8% after the supply ramp at typical, 1.32 V, 0 C. XM20 at l=32u gives 85 us and 2.3%.

**Current into EN of 1.7 nA at fast, 1.32 V, 70 C.** Once the detector and kick moved to VDD, EN still drove the gates of the PG hold pair and of the converter's gate pull-up, and the thin-oxide gates leak. An NMOS gate leaks most: a w=0.15u l=1u NMOS draws 1.09 nA at ff, 1.32 V, 70 C, the same device at l=0.13u 9 pA and a w=0.15u l=1u PMOS 38 pA. EN now drives one inverter with a 0.13 um NMOS and the small pull-up, and a second inverter drives the hold pair.

**IREF spike when EN fell.** With the converter's gate pull-up at w=0.15u l=0.5u, the pass gate rose by 0.33 V within tens of nanoseconds when EN fell, and its edge coupled through the copy's gate-drain overlap (about 14 fF) into SC, which discharged through the cascode into the pin. IREF rose to 637 nA for about 10 ns at typical before the dump took the copy's current. The pull-up is now 4 um long, so the gate rises over about 1 us, and IREF peaks at 267 nA as it falls. The stop time is set by VREF's decay and did not change.

**Operating points lost once the start-up had its EN buffer.** The drift testbench at slow, 1.2 V and the model testbench's bandgap sweep at slow lost the fresh operating point that starts their DC sweeps (gmin and source stepping failed), since the new nodes ENB, ENI, ENV and REL had no guess. Both testbenches now set those nodes with the others, from the power-up in the drift testbench and at the rails in the bandgap sweep.

**EN testbench stopped with the trim fault planted.** At 0.5 us steps an npn13G2 of the core stopped with 'timestep too small' 25 us after the second EN rise, in the model testbench's run at typical with the trim segment fault. The nominal runs had all passed. The EN testbench now holds its steps to 0.25 us, as the function testbench does.

**IREF overshoot on a slow EN ramp.** The EN testbench drives EN with 1 ns edges only. In runs outside the testbenches, not kept, EN rising as a ramp of a few hundred microseconds made IREF peak past the wake_iref_peak limit. The start-up's EN buffer releases REL once the core runs, while the converter's pull-up XEN, gated by EN itself, is still partly on, so the loop is still charging X and Cc when REL hands the copy's current to the pin. Not fixed in the circuit: the operating conditions ask for EN as a logic edge, or tied to VDD.

## Simulation

**Operating point at 0 or 70 C fell back to a transient solution.** From a cold start at 70 C, gmin and source stepping failed on the resistor strings and ngspice fell back to a transient operating point that took minutes. The DC and AC testbenches give PG, VREF, VA, VB and X a `.nodeset`, and the operating point then converges in under a second.

**Trim search with alterparam and reset.** Re-parsing the netlist for each trim word led to singular matrices and the same slow fallback. The search alters the trim sources in place instead.

**Power-up at slow stopped with 'timestep too small'.** At ss, 1.14 V, 0 C the Q2 devices stalled at 7.3 us into the ramp, while they were still nearly off. A maximum step of 1 us in the power-up transient avoids it.

**Trim testbench with 1 us steps.** The trim testbench's runs are about 40% of CI's CPU time, and its word sweep is held to 0.25 us steps only because the power-up before it stalls with longer ones. With a 1 us maximum step for the whole sweep, 4 of 30 slow samples stopped with 'timestep too small' in an npn13G2 at 43 to 48 us, as the start-up kick released. The runs now keep steps of at most 0.2 us through the first 100 us with a breakpoint every 0.5 us (VPACE) and allow 1 us after that. Every one of the 93 runs of the trim rows then ran, on slow sample 8 every figure moved by less than 1e-4 of a percent point, and a whole run at slow takes about a third less time than with 0.25 us steps throughout.

**CI over its CPU budget with the converter and trim resistor drawn.** With both blocks drawn and their configurations added, a clean-clone CI run took 31.6 minutes and 187 core-minutes of CPU (user plus sys), against 30 minutes and 180. A single run at typical took 65 s of CPU for the converter loop testbench, which runs 36 times (its row, the converter's own row and the compensation fault), 46 to 52 s for the trim testbench, which runs 102 times, and 37 s for the EN testbench. The loop testbench powered the circuit up nine times a run, once for each op and each ac analysis. It now reads the operating points after the first ac analysis of each word, which also powers up, and its power-ups last 150 us instead of 200 us. Its phase margins moved by at most 0.0003 degrees at every corner and end, and a run at typical takes about half the CPU time. The trim testbench's pacing window was cut from 150 to 100 us (see above). The four configurations run side by side.

**CI over its budget with every block drawn.** With the bandgap OTA and the start-up drawn and their configurations added, and the mismatch row on VREF at 100 samples, a clean-clone CI run took 31.1 minutes and 186 core-minutes of CPU (user plus sys), against 30 minutes and 180. One trim run at slow with all five blocks extracted took 64 s of CPU against 60 s with the OTA and the start-up as schematics, and the trim testbench's 93 runs of the main configuration were about half of all CPU time. The trim testbench now runs on KLU, which took about 40 s for the same run with every figure within 1e-5 of a percent point, and a run that KLU leaves short runs again on the default solver. The unit tests, which took 344 s on one core before the configurations started, now run beside them. The next clean-clone run took 22.5 minutes and 159 core-minutes.

**CI over its budget on a slower machine.** The clean-clone CI run of commit 7be1da7, with the same circuit and testbenches as 4ab7b1b, passed every configuration but took 33.5 minutes and 241 core-minutes of CPU (user plus sys), against 30 minutes and 180, where 4ab7b1b had taken 22.5 minutes and 159. It ran on a slower machine. Counted from the CPU time of single runs at typical and the number of runs, the trim testbench took about a third of it (96 runs), the converter loop testbench a fifth (36 runs at 6 power-ups each), and the VREF, EN and drift testbenches most of the rest. Five causes were found, each below, and mended: the trim testbench swept all 32 words where a search needs seven; breakpoints every 0.5 us gave steps of 0.1 us; a PWL of one point held the trim testbench's runs at the ends to 0.2 us steps; the EN and power-up testbenches held 0.25 us steps through the whole run; and seven testbenches ran on the default solver, which took 25% to 45% more CPU than KLU for the same figures. The clean-clone run of commit 4262eb9 (the word search and breakpoint pacing) took 35.2 minutes and 242 core-minutes, and the start-up's configuration failed (below). The run of bfc3676 (capacitor pacing, the DC word, KLU) passed in 31.1 minutes and 215 core-minutes. The run of d9cd565 (1 us power-up steps where they changed no figure, the converter loop's 100 us power-up, the drift testbench's pacing and the model's sweep without its end runs) passed in 22.3 minutes and 155 core-minutes (9,134 s user and 148 s sys).

**Trim testbench sweeping all 32 words.** One trim run stepped through 32 words of 30 us each, 1,110 us after the power-up began. The word is now searched as a tester trims a die: word 00000 at the end of the power-up, 10000, then bits 3 to 0 on the word kept while IREF is at most 250 nA, 11111 for the span, and the next word up where no hold read it. The run stops at the end of each hold and 5 us before it (ngspice's `stop when time`), the control section sets the next word, and the run resumes. IREF rises with the word: in the 14 sweeps compared below each step raised it by 1.27% or more. On 14 runs at slow and fast (the corner and samples 1 to 6 of each) the search chose the same word as a sweep of all 32 words on the same run folder. The model testbench still sweeps all 32 words, since it compares the model at every word. Where a stop is not reached, the search runs again on the default solver. ngspice then warns that each new stop lies in the past of the stopped run, but the new run still stops at each one, as a copy with a stop forced to fail showed.

**Breakpoints as step pacing.** The trim testbench held its steps through the first 100 us of each power-up with a breakpoint every 0.5 us (a PWL source), taken to give 0.2 us steps. ngspice starts again from a tenth of the step after each breakpoint, and the power-up took 969 time points in those 100 us, 0.1 us on average. The same pacing in the EN and power-up testbenches let steps grow to about 0.5 us between breakpoints, and in the clean-clone CI run of commit 4262eb9 the start-up's configuration lost its run at fast: an npn13G2 of the schematic core stopped with 'timestep too small' at 21.5 us, with NaN in its self-heating. Every one of those testbenches now paces with two 1 nF capacitors that follow a sine and a cosine of 2.7e6 rad/s while the circuit moves: their truncation error holds every step to at most 0.24 us (0.22 us on average), and they hold still elsewhere. The trim search's power-up then took 544 time points in its first 100 us, and the start-up's configuration at fast (signoff sim) settled in 28.0 us as in the run of 4ab7b1b. In the EN testbench the breakpoint list, set through one `alter` of 694 points, also stopped pacing at 1263 us for a reason not found.

**A PWL of one point held every step to 0.2 us.** After the word sweep the trim testbench set VCODE to a PWL of one point at the chosen word, and the runs at 0 C and 70 C then took every step at the transient's print step (0.2 us): 300 time points for each 60 us case. With VCODE a plain DC source the same runs took 8.0 and 6.7 s instead of 11.0 and 11.7 s with the same figures to six digits.

**Seven testbenches on the default solver.** The loop, VREF, trim step, supply step, supply rejection and EN testbenches took their operating points from a power-up on the default solver. On KLU, single runs at typical took 25% to 45% less CPU (the converter loop 60 s against 81 s, VREF 8 s against 14 s, EN 45 s against 66 s), and every figure moved by at most 0.04 degrees of phase margin (word 11111), 0.01 us, 0.001 percent point or 0.001 nA. They run on KLU now. The drift testbench keeps the default solver for its power-up, which its notes say KLU can stall on (it now paces that power-up with the capacitors and 1 us steps after 100 us, which moved its drift by at most 0.007 ppm/C), and the noise testbench keeps it because KLU breaks .noise.

**Power-ups of the operating-point testbenches at 0.2 us steps.** The testbenches that take their operating point from ngspice's transient operating point (optran) held its steps to 0.15 or 0.2 us for 150 or 200 us. That transient keeps its own time, so the pacing capacitors do not act in it, and its step is its only limit. With steps of up to 1 us the VREF testbench gave the same bounds over the 100 samples of the mismatch row (585.61 to 614.69 mV) in about a third less CPU time, and the trim step, supply step and EN testbenches moved by at most 1e-4 us or percent point (EN: 0.002 us, 0.002 percent point, 0.001 nA) at every corner and end; those four now take 1 us steps. Three did not: the bandgap loop's phase margin moved by up to 5.5 degrees (slow, 1.14 V, 70 C), so some node of its operating point is still moving at the end of the power-up, as noted for the OTA above; the supply rejection moved by 0.43 dB at slow; and in the converter's own configuration 2 of 12 converter loop runs stopped with 'timestep too small'. Those keep their steps. The converter loop's power-up now lasts 100 us instead of 150 us, which moved its phase margins by at most 0.05 degrees in both configurations at every corner and end. A second power-up that starts from the first one's operating point (optran with noopiter and 1 us steps) stopped in all 12 runs of the converter's configuration, so each ac analysis still powers up from zero. The trim testbench, run by the model testbench to sweep the words, no longer runs its ends there, which the model does not read.

**Converter configuration without the core's mirror.** Once the loop testbench read the core current from the core's mirror devices, every run of signoff/converter.toml stopped: that configuration lists the converter alone, so signoff writes the other blocks' schematics into the deck itself and not into cells.spice, where benches/device_names.py looked. The main configuration had run clean. The script now takes several files and reads the first that holds the subcircuit (cells.spice, then run.sp), and both configurations were run again at fast, 1.32 V, 70 C before CI.

**The main command failed on a fresh clone.** `make sim` simulates the extracted core, but it did not build the GDS that the configuration reads, so on a clean tree every row stopped with "there is no file build/gds/bandgap_core.gds". The sim target now depends on `make gds`, and a unit test runs `make sim` in a copy of the tracked files with no build folder.

## Testbenches under mismatch

**Trimmed IREF at VDD - 0.3 V missed by 8 to 13%.** The trim testbench held two instances of the whole reference, one into the sink and one at VDD - 0.3 V, and trimmed the second with the word chosen on the first. Under mismatch each instance draws its own devices, so the second was trimmed with another die's word, and 9 or 10 of 30 samples missed at slow and fast. The testbench now holds one instance and holds its output at VDD - 0.3 V through a bench resistor switched from 1 TOhm to 1 Ohm, so every figure comes from the die whose word was chosen.

**Operating point fell back to a transient solution for over 10 minutes.** One slow sample failed gmin and source stepping at 1.32 V and 0 C, and ngspice then ran its transient operating point. The run now stops at once when an operating point fails (`optran 1 1 1 0 0 0` in both configurations), and the trim testbench no longer starts an operating point at a supply or temperature end. It steps through the words in one DC sweep at 27 C and 1.2 V, and reaches each end by a temperature sweep from 27 C and 1.2 V, with the supply moving along the sweep to the end's value, so each point starts from the one before. The drift testbench sweeps from 27 C down to 0 C and up to 70 C in the same way. Only the first point of each sweep is a fresh operating point. Three attempts at making that point converge in every sample with the core extracted:
1. Fresh operating points at each end with the default solver (no sweeps): 5 of 30 slow samples failed, most of them at an end, and each run took about a minute.
2. Sweeps with KLU: 4 of 30 slow samples failed at the fresh point at 27 C and 1.2 V, with singular matrices at the MOS models' noise nodes and the npn's inner collector.
3. The same with reltol at its default of 1e-3: 1 of 30 failed at slow and at fast, but the nominal typical run failed too, so it was dropped.

The testbench kept the sweeps of attempt 2 without a nodeset on PG, which follows the supply. Over 30 samples, 30 ran at typical, 27 at slow and 28 at fast, until the operating points came from a power-up (next entry).

**Fresh operating points lost under mismatch with the core extracted.** Each DC sweep starts with a fresh operating point, and on this netlist its plain Newton start fails in every sample: the npn13G2 junctions start at their critical voltage with self-heating on, and the next iterate carries NaN into the thermal node ("The temperature limiting function received NaN"), or KLU reports a singular matrix at once when no shunt is set. The point then comes from gmin stepping, which puts one conductance on each of about 1,800 nodes, two of them inside every rhigh and rppd unit. Around 1e-8 S those shunts draw several times the core's own current (5.9 uA against 1.3 uA in typical sample 25), and the loaded circuit can hold more than one solution. In slow sample 5, VREF solves at both 0.831 V and 0.923 V at 2.2e-9 S, and KLU's stepping followed the second, whose branch ends at 2.17e-9 S. In fast sample 30 the branch that the default solver's stepping follows ends at 2.09e-8 S, and the branch beyond it lies 1.7 uA lower. Elsewhere KLU stalls where the branch goes on and the default solver passes (typical sample 25 at 1.92e-8 S with gminfactor 2). KLU keeps the pivot order of its first factorization and picks a new one only at an exact zero pivot. Which sample meets which depends on rounding, so the node that the warning names (n.xdut.xcore.x116.nr1#i1, inside an rhigh unit and 80 Ohm from its terminal) is only where the factorization broke. Attempts, over the 90 trim samples unless noted:
1. No shunt option: 82 ran. A shunt of 1e13 Ohm: 82, of 1e12 Ohm: 87, against 85 with 1e14 Ohm. The losses moved between samples.
2. gminfactor 2 for smaller gmin steps: 89 ran. Typical sample 25 stalled as above.
3. The spice3 gmin ladder (gminsteps 10 and 20, noopiter): slow sample 5 and typical sample 25 failed at the first steps.
4. Nodesets on the start-up's, the trim drivers' and the sink's nodes at their design values, so that the plain Newton start converges: it did in 38 of 90 first operating points (62 with VB 20 mV under VA). A start within 2 mV of the solution on VA and VB could still fail, so the start stayed a lottery.
5. The operating point with the default solver and noopiter, then the sweep with KLU: ngspice switches solvers between analyses, but each sweep starts from its own fresh operating point. The default solver lost none of 180 operating points at 27 C (words 00000 and 11111), but lost fast sample 30 with other nodesets.
6. Its values copied into nodesets of 42 nodes (alterparam and reset) before each KLU sweep: the sweep's first point converged directly in 96 to 99% of the samples. The rest need the npn thermal nodes and the core's inner nets too, whose names the extraction sets, and fell to KLU's gmin stepping, which found them. 89 of 90 ran, since the default solver lost fast sample 30 (attempt 5).
7. The default solver for the whole testbench: the six samples that had failed all ran, at 2 to 3 minutes a sample, because each sweep's first point still tries the plain Newton start, which costs the default solver about 11 s.

The trim testbench now takes no DC operating point at all. Three transients power the die up as in use: at 27 C and 1.2 V it steps through the 32 words, and at 0 C and at 70 C it holds the chosen word while the supply moves to each end and the load switches between the sink and VDD - 0.3 V. Each reading waits until IREF has settled (checked against a reading 5 us earlier) and matches the DC sweeps' figures within 0.0002 percentage points. With KLU one power-up (fast sample 26) stopped with 'timestep too small' in an npn13G2 25 us into the ramp, so the testbench runs the default solver, and all 90 samples run in about 18 s each. The drift testbench needs its DC temperature sweeps, so a power-up transient gives the operating point at 27 C, its values become nodesets on 41 nodes, and the reset circuit sweeps with KLU. All 30 samples ran at typical, and no run needed gmin stepping.

**Gmin stepping lost the loop testbenches with the cascoded converter and the 16:128 core.** On the whole circuit with both changes, the default solver's gmin stepping (with noopiter) failed or took 10 to 20 minutes for most operating points of the converter loop (8 of 12 runs lost at least one), lost one bandgap loop run, two PSRR runs, the EN testbench's operating point with EN low at fast and the model testbench's word sweep at slow and at typical. The power-up transients of the trim and drift testbenches, at 1 us steps, stalled in an npn13G2 in 33 of 90 and 6 of 30 samples, as the function testbench had at that step. Every testbench that needs an operating point before an AC, noise or transient analysis now takes it from a 200 us power-up from zero at 0.2 us steps, ngspice's transient operating point with its Newton, gmin and source stepping switched off (`optran 0 0 0 0.2u 200u 0` in the deck). At slow, 70 C, 1.14 V the converter loop's phase margins came out within 0.003 degrees of those from gmin stepping, and each run takes about 70 s instead of up to 20 minutes. A transient operating point does not start a DC sweep (a drift run that tried it stalled for 13 minutes), so the drift testbench keeps its power-up and nodesets, the model testbench's word sweep became a power-up transient like the trim testbench's, and both hold their power-up steps to 0.25 us.

**Testbenches took minutes on the extracted core.** The extracted core brings about 2,000 wiring capacitors and a floating net for each resistor body. With the default solver a nine-point DC sweep took 16 s instead of 1 s, and the trim testbench 191 s instead of 12.5 s with KLU, with the same figures. The configurations select KLU, which the drift testbench's DC sweeps and the function and enable transients use. KLU lost operating points that the default solver found in 3 of 24 loop runs (singular matrices at the MOS models' noise nodes), and skipping direct Newton iteration or adding a node shunt moved those failures to other points without removing them, so the loop, PSRR and trim-step testbenches select the default solver themselves. The converter loop now takes 20 frequency points a decade instead of 40. Most of what was left was the plain Newton start of each operating point, which fails on this netlist and takes the default solver about 10 s to give up. With noopiter a converter loop run at typical takes 28 s instead of 124 s, with the same figures, so every testbench that selects the default solver also selects noopiter.

**Core current read at the last point only.** The DC sweeps read the Q1 collector current as a device parameter, which ngspice keeps for the last point unless it is saved, so a zero-state point inside a sweep went unseen. Every testbench now reads the core's supply current, a source current that each sweep keeps at every point.

**Word search over all 32 words.** Each operating point took about 0.75 s on the schematic, and 30 samples at three corners would have taken most of the CI budget. A successive-approximation search over the five bits with a check of the next word up took six operating points, but each was a fresh start. One DC sweep through all 32 words costs less than those six fresh starts, and each word starts from the one before.

**Core current lost with the split Q1.** Once Q1 became four devices, the probe of the Q1 collector current named a device that no longer existed, and sign-off gives a device in the extracted core its schematic name only when it is alone on its nets. The testbenches now read the core's supply current through a zero-volt source on the core's VDD pin (VDDC of the probed top level), about 1.35 uA, and take the core as running above 0.9 uA. The false low-current states hold VREF under 0.25 V, which is under 0.6 uA.

**Phase margin above 180 degrees passed.** With the compensation capacitor tied to the wrong node, the loop's phase rose past +180 degrees before unity gain, and the measurement printed 376 to 392 degrees, which met the row. A margin outside -180 to 180 degrees is now an error, so the row goes unmeasured and fails.

**Planted compensation fault not caught.** With indirect compensation the planted fault tied Cc to FOLD1, the diode side of the first stage, where its current reaches the pass gate with the opposite sign. The loop then has a positive inner loop around the pass stage, its phase rose to about +183 degrees at unity gain, and converter_phase_margin went unmeasured at every run. An unmeasured row is an error, not a row that went from pass to fail, so sign-off did not count the fault as caught. The planted fault is now a slipped decimal point in one side of Cc (w=5.16u), which leaves a stable open loop: the margin falls to 9 to 11 degrees at typical, a figure that fails the row.

**Model word sweep unsettled under the trim fault.** The model testbench holds each word for a time and voids its table when a reading moved by more than 1e-4 in the last 5 us. With the planted trim fault the steps from word 7 to 8 and from 15 to 16 are about 7% and 8% at slow, and after 20 us IREF still moved by 1.5e-4 and 2.2e-4 in 5 us (the loop's last pole settles with about 2.2 us there), so the testbench gave no table and model_agreement went unmeasured instead of failing. Each word is now held for 30 us, and the fault gives 14.6% at slow. The model testbench had its own copy of the trim testbench's word sweep, which had drifted from it (another hold time and another settling check), so it now runs the trim testbench itself and reads the 32 words that the trim testbench writes, and the trim testbench holds each word for 30 us as well. Its check for ngspice failures, which took any log line with the word error, no longer takes the trim testbench's title and echoed errors for one. At fast the same fault then lost the operating point of the model testbench's converter simulation, which came from gmin stepping from nodesets (every node NaN), so that simulation also takes its operating point from a 200 us power-up now, as the loop testbenches do. Nominal figures did not move (fast 0.0650% with either operating point), and the fault gives 14.6% at fast.

## Start-up overshoot

**VREF overshot by 25 to 67% after the supply ramp.** The kick pulled 6 to 14 uA from PG and switched on about 0.6 V into the ramp, before the core had headroom. PG was 0.6 to 0.73 V below VDD when the core started (its settled gate drive is about 0.48 V), and VREF rose to within about 70 mV of the ramping supply, then decayed through R4 and the VREF load in 1.2 to 1.5 us. The kick now copies an eighth of the current of a long NMOS (XM20) gated by DETECT, through a diode stack (XM18, XM19), so it is 17 to 81 nA, which the OTA overcomes as soon as the core runs. XM20 draws nothing from DETECT, so the trip point did not move. The peak is now at most 6.75% with the core extracted (function, typical, 1.32 V, 0 C). Four attempts before it missed or were dropped:
1. A narrower kick stack still driven from DETECT (w=0.15u l=10u) gave 76.6% at slow, 0 C, 1.32 V, because the kick was still microamperes at full gate drive and the later start met a larger one.
2. A diode stack on DETECT with an NMOS keeper gated by VREF met the peak but lowered the trip point to 0.15 to 0.27 V, and on a 100 us ramp the core lingered at VREF near 0.23 V.
3. The diode fed from DETECT through a PMOS lowered the trip point further (0.13 to 0.21 V) in a DC sweep, so it was not run in transient.
4. XM20 into a 1:1 stack met the peak (1.29%) but kicked with 0.15 to 0.45 uA, more than the OTA can take back.

While the kick was on, EN drew 0.22 to 0.57 uA, and in operation 3.7 to 46 nA. The detector and kick now draw from VDD through a switch that EN opens, and XM20 is l=32u instead of 40u for the wake-up time (see the wake-up entries).

## Bandgap under mismatch

The contribution table by device group is kept in the mismatch table (generated by `make mismatch-table`). At first the npn pair and the core mirror set the drift spread, and all four groups the VREF spread (21.4 mV one sigma in all). The final sizes are Q1:Q2 as 4:32 npn13G2 instances, each mirror branch as two w=4u l=24u halves, an OTA pair of w=12u l=12u with w=2u l=30u loads, and a rhigh unit of w=1u l=23.77u. Over 30 samples at typical on the core's schematic (the mismatch table's run), VREF drift is 33.8 ppm/C mean and 21.6 sigma (98.6 mean plus 3 sigma, at most 100 for the stretch row), and VREF spreads by 7.2 mV one sigma. With the core extracted (`signoff run signoff/tsubiasref.toml`) the drift reaches 114.2 ppm/C mean plus 3 sigma, so the stretch row stays in the pending list. The attempts on the way:
1. **OTA latched with PG low.** With the mirror at two w=3u l=30u halves, a w=16u l=8u pair and w=1.5u l=45u loads, the two loads together had only the W/L of the tail bias device M4, which copies PG. Once PG fell they could not carry the tail, and the OTA latched with PG at 0.26 V and VREF at 1.11 V. The loads now have 1.2 times M4's W/L.
2. **Drift missed on the resistor share.** With w=3u l=45u loads and R2 = R3 = 68, R4 = 39 units of the w=0.5u unit, VREF spread by 8.4 mV and drift reached 111.3 ppm/C mean plus 3 sigma. After the npn pair (8.8 mV), the resistors gave 4.4 mV and 40 ppm/C. The kit draws rhigh sheet resistance with 5% um over the square root of the area, so the unit was widened to w=1u l=23.77u at the same resistance.
3. **Power-up transients stalled.** With the wider unit, 8 of 30 samples stopped with 'timestep too small' in an npn13G2 after its temperature limiting received NaN, during a slow undershoot with the 1 pF loop capacitor, and the OTA load pole near 100 kHz left 48 to 53 degrees of margin. The capacitor was removed (the mirror gates now set the pole), and every sample ran, but VREF spanned 570.7 to 616.3 mV (mean minus and plus 3 sigma).
4. **PG too low at slow.** Mirror W/L of 0.2 left the OTA input device 0.11 V at ss, 1.14 V, 0 C, and PSRR at slow fell to 40.6 dB. Drift reached 102.9 ppm/C and VREF 574.9 to 615.9 mV. A wider OTA pair put its device in triode (26.4 dB at slow). The mirror is now W/L 1/3, which leaves 0.175 V.

VREF under mismatch missed in attempts 2, 3 and 4 and in the final design (580.6 to 624.0 mV against 582 to 618 on the core's schematic, 579.0 to 624.7 mV with the core extracted in `signoff run signoff/tsubiasref.toml`). The npn pair alone gives 8.7 mV one sigma at 4:32 instances, because each instance's area is drawn on its own with a 10% sigma and the error enters VREF through the PTAT term, about 14 mV over the square root of the Q1 count. With the mean centred, the row needs sigma under 6 mV, so only more npn instances or a larger ratio than 1:8 would close it, and the row stays in the pending list.

**No margin in the mismatch row on VREF.** Over its 30 samples the row gave 585.40 to 617.81 mV against 582 to 618 mV, 0.19 mV from the upper limit. Extracting a block renumbers its devices and gives every sample new draws, and from the OTA's share of the spread the upper bound moves by about 1.4 mV one sigma, so a correct OTA layout could have failed the row. The row now takes 100 samples, read at the operating point after a 200 us power-up (the vref testbench), which gives each sample the same VREF as the power-up testbench in about half its CPU time. Before the OTA was drawn the 100 samples gave 584.70 to 614.86 mV, and with all five blocks extracted 585.61 to 614.69 mV.

### The core at 16:128

The npn pair's share falls only with its number of instances, so Q1:Q2 went from 4:32 to 16:128 instances, and the OTA pair to four times its area (w=24u l=24u). The final core has R1 of 9, R2 = R3 of 79 and R4 of 46 units of a w=1u l=20u rhigh unit, an OTA tail of about 0.12 uA, w=1.5u l=30u loads, a w=3u l=12u tail mirror and 0.6 pF of cap_cmim on VA. Failures on the way, at typical with the core's schematic unless noted:
1. **Slope and level with the old counts.** At 16:128 with the counts of 4:32, VREF fell to 580.6 mV and the drift rose to 131 ppm/C, because each Q1 instance carries a sixteenth of the current and its VBE falls faster with temperature.
2. **Counts too coarse at R1 of 7 or 8 units.** At R1 of 8 the zero slope fell between R2 = R3 of 70 and 71 units, and R4 of 41 gave 601.9 or 597.4 mV. At R1 of 7 one R4 unit stepped VREF from 590.5 to 607.2 mV. At R1 of 9 units the unit's length trims VREF by about 0.8 mV a micrometre, and 20 um centres it. A longer unit would bring the core current at slow (0.99 uA) too near the testbenches' 0.9 uA threshold.
3. **Bandgap loop at 43 degrees.** The pair at four times its area with the old tail left 42.9 to 44.1 degrees at 0 C, and VREF overshot by 26% at power-up. Half the tail gave 61 to 72 degrees, but the OTA then supplied the mirror gates' leakage on PG (0.8 nA at typical, 2 to 3 nA at fast and 70 C) through a larger offset, and drift at fast reached 43 ppm/C. The tail is now about 0.12 uA, between the two. A narrower M4 (w=0.5u l=9u) or a tail halved through M6 lost operating points at the ends.
4. **Overshoot of 12 to 16% at 0 C and 1.32 V.** With the larger pair, VB lagged VA at power-up while R1 charged the 128 Q2 instances, and the OTA pulled PG down too far. More tail made it worse, and w=2.1u l=42u loads left 7.9%. A 0.6 pF cap_cmim on VA balances the two nodes, and the peak is now at most 1.23% with the core extracted.
5. **Larger mirror or pair.** A mirror at 1.5 times its area cut its share from 1.94 to 1.61 mV but tilted drift at fast to 41.3 ppm/C through the same PG leakage. A pair at 1.5 times the final area left 48.8 degrees. Both were dropped.
6. **Tail mirror share.** At w=1u l=4u the OTA tail mirror alone gave 0.72 mV of VREF sigma, so it is now w=3u l=12u.
7. **Power-up stalls.** With a 1 us maximum step, 9 of 30 extracted samples stopped with 'timestep too small' in an npn13G2 as the start-up kick released (1 of 30 at 0.5 us). The default solver and switching off self-heating failed the same way. The function testbench now holds its steps to 0.25 us, and every sample runs.
8. **KLU lost the drift sweeps' first points.** With 144 npn in the extracted core, KLU at its default pivot threshold lost 8 of 9 drift operating points (singular matrix at a noise node of an OTA input device). Both configurations now pivot at 0.1 (`pivrel=0.1`), and the drift testbench starts from a power-up (see Testbenches under mismatch).

## Layout of the bandgap core

**Dummy ties missed their pads.** Shape boxes read back from the PCells were converted to whole micrometres, and LVS found the dummies floating. They are read in micrometres now.

**First DRC run.** A 0.9 um resistor pitch left 0.04 um pSD gaps (pSD.b, EXTB.b), so the pitch is w + 0.3 um and neighbours overlap. Ring corners drawn as four pieces left notches (M1.b), so each ring is one annulus. Via pads on adjacent tracks were 0.20 um apart (M2.b), so the track pitch is 0.65 um. The emitter column was too short for its top Via2 (M3.c1) and gate Via1s sat on the end contacts (V1.c1), and both were moved.

**NWell with a hole.** The mirror's NWell was drawn as a ring, which broke LU.a and NW.b1 and left the PMOS body open in LVS. It is filled now.

**Gate vias without Metal2.** The upright mirror fingers' gate Via1s had no Metal2 over them (M2.c1). A Metal2 strip covers each gate column.

**VB shorted to VC.** With an even number of resistor rows, R1's last unit ended in the column where R1 starts, and LVS found VB and VC joined. String ends now get columns of their own.

**Overlapping VSS risers and a short mesh.** Two VSS risers overlapped on the VSS line (V3.a), and the npn Metal1 mesh stopped 0.05 um short of the guard ring (M1.b). The resistor ring's riser moved to its right end and the mesh now overlaps the ring.

## Layout of the trim resistor

**pSD between the two PMOS of a driver slice.** The kit's PMOS cell draws pSD 0.18 um beyond its active area, so a 0.6 um gap left 0.30 um against the 0.31 um of pSD.b. The gap is 0.8 um now.

**Ring contacts off the 5 nm grid.** The tie ring spaces its contacts from the middle of each side, so a side that is not a whole number of hundredths of a micrometre put 1,264 contacts off grid (cont_drw_Offgrid). The trim resistor's script first grew each of its rings to whole hundredths. The shared ring step in layout/kit.py now does it for every block, which left the core's and the converter's GDS unchanged.

**Capacitor bridge lost on a longer row.** The Metal5 bridge between the two bottom plates assumed that the plates overlap sideways, and a longer row made the script stop. The bridge now spans whatever gap lies between them.

**Slices shorted by larger switches.** A fixed 7 um slice pitch let a wider switch's drain drop touch the next slice's source wire, which LVS found. The pitch now follows the device sizes, and the script stops if a drop would reach its own driver's source.

**VDD beside X.** Full-width X and VDD lines above the row coupled 5.9 fF between them. Each now runs only from its riser to the nearer edge, and the extraction shows no coupling between them.

## Layout of the converter

**Via ends.** The shared wire steps carry a wire 0.1 um past its end point, which is 0.005 um short of enclosing a 0.19 um via at its end (M2.c1 to M4.c1, V2.c1 to V4.c1). The converter's script draws its own short wires, carried 0.15 um past each end.

**Short Metal1 strips.** The unwired middle strips of the XBN stack (0.16 by 0.26 um) broke M1.d. Each is grown to about 0.26 by 0.5 um.

**Loop testbench without its devices.** The extraction numbers the converter's MOS afresh and the matched devices come out as fingers, so `@n.xdut.xconv.xp` had no device behind it. benches/device_names.py finds the devices by their nets in the netlist that the run simulates, and the testbench sums gm, capacitance and conductance over the fingers. On the schematic it finds the old names, and at typical, 1.2 V, 27 C gm2 is 5.248 uS either way.

**IREF peak after a supply edge at 6.9%.** With the tracks in plain order CASP had about 37 fF to VSS, CASN and BIAS, and with the converter extracted iref_supply_step_peak at fast, 70 C rose from 4.3% on the schematic to 6.9%. XNC feeds CASP with only about 35 nA, so every fF off VDD makes the cascode bias lag a VDD edge. Removing the extracted capacitors net by net pointed at CASP. GATE, MIRROR and CASP now take the tracks next to their rows with a free track beside them, CASP has about 8 fF to those nets, and the peak is 4.5%.

## Layout of the bandgap OTA

**Bandgap OTA over its area aim.** The OTA was to take about 3,000 um2 so that it and the start-up fit 0.005 mm2 together. Drawn on the shared row placer it takes 3,585 um2 (111.7 by 32.1 um). Every device is 12 to 30 um long, and the four 24 um fingers of the input pair fill one row that sets the block's width, while the tail mirror and the PMOS rows each need a full row of tracks across it. The first drawing, with separate pair fingers and 1 um dummies, took 3,714 um2. Drawing the pair as one four-gate PCell on a shared source and shortening the dummies to 0.5 um brought it to 3,585 um2. Dummies of a finger's full size would have made it about 40% wider. Reaching 3,000 um2 would need the tail mirror and the PMOS beside each other in one band, or a change of the device lengths, and the start-up has about 1,400 um2 left.

**Bandgap OTA, tail mirror beside the load mirror.** To bring the OTA under 2,950 um2 the tail mirror was to share the PMOS band with XM4 and the load mirror. In one row those three are about 10 um wider than the input pair, because their gate lengths add up to 96 um, as much as the pair's, and the NWell ring needs 2.6 um beside them. The block would have grown wider by as much as it lost in height. The fix puts the tail mirror beside the NWell and gives XM4 a short row of its own in the well, with the columns over the P+ ring and one track shared between XM4's gate and the load mirror's PG drain. The block is now 105.0 by 27.9 um (2,928 um2).

**Bandgap OTA, load mirror under the capacitor.** The capacitor over the pair reaches about 6 um into the upper band. With the load mirror in the well's first row the plates lay over the right end of XM9 and most of XM10, which would have shifted the mirror's balance. The script now stops when the capacitor lies over any gate but the pair's, and it did stop on that order. The fix puts XM4 in the well's first row, under the capacitor's top edge, with the load mirror above it, and lets the capacitor start on the bottom side of the P+ ring.

**Bandgap OTA, no operating point at the fast corner.** With the pair's dummies tied straight down to the P+ ring on Metal1, their VSS track went away and LOAD had 8 fF to VSS instead of 27 fF. The loop testbench's power-up (a 200 us transient with no stepping) then stopped with "timestep too small" at the fast corner, while typical and slow passed and a plain 200 us transient from zero settled cleanly at VREF 0.598 V. Restoring that one capacitance in the extracted netlist brought the operating point back, so the dummies keep their VSS track beside LOAD (29 fF). The power-up was sensitive to small changes in the wiring at the fast corner: with every wiring capacitor of the OTA scaled by 0.92 or 0.9 it failed on the first drawing too, and on the present one at 0.92, 0.98 and 0.99 as well. Its steps were 0.2 us. The loop testbench now powers up in steps of 0.15 us, and with the OTA's wiring scaled by 0.98, 0.92 and 0.9 it reaches the operating point at fast every time. The phase margin itself moved with the power-up's step, from 58.6 to 60.4 degrees at slow between 0.2 and 0.15 us, so some node of the operating point settles slowly after the power-up. Both are far from the 45 degrees, and the node was not found.

**Converter loop without an operating point in the converter's configuration.** Once the OTA and the start-up had lost their wire estimates, the converter loop testbench's power-up at 0.2 us steps stalled an npn13G2 of the schematic core at fast, 1.32 V, 70 C ('timestep too small'), in the converter's own configuration, where the core is a schematic. At 0.15 us the same run reaches its operating point, and so does every run at fast, with the phase margin at least 54.6 degrees. The testbench now powers up at 0.15 us steps.

## Layout of the start-up

**Contact off the gate of XEI.** The first start-up drawing failed Cnt.g in the kit's DRC, with a contact outside GatPoly at the gate of XEI. XEI is only 0.13 um long, and the row placer put a 0.16 um contact on the bare gate poly above the active. The placer now draws a 0.3 um poly pad at the contact of every gate under 0.3 um, and the converter's GDS is unchanged.

**PG beside REL.** In the first drawing PG had 18 fF of wiring to REL and 14 fF to KICK, where their Metal2 tracks under the PMOS row and their Metal3 columns ran side by side. REL lags VDD on a supply edge and carries that lag into the core's gate, which is why XR1 was kept small. PG is now a quiet net with a free track and column beside it, and it has under 1 fF to REL. No row had failed on it, because the start-up's own configuration judges only the power-up settling.
