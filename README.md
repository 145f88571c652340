# tsubiasref

tsubiasref is a 600 mV bandgap voltage reference and a trimmed 250 nA current reference on IHP SG13G2, for the bias network of a wearable biopotential chip. It runs from a 1.14 to 1.32 V rail over 0 to 70 C and draws under 5 uA with IREF included. A current-mode (Banba) bandgap with a 1:8 npn13G2 pair and rhigh resistors makes VREF. A converter forces VREF across a 2.4 MOhm rppd resistor with a 5-bit binary trim and copies the resulting current out through a PMOS. Its amplifier is a two-stage OTA whose second stage is the pass PMOS, so the unity-gain frequency does not follow the trim resistance. The compensation capacitor runs from X to the source of a cascode in the first stage (indirect compensation), so it leaves the pass gate free to follow VDD on a supply edge and puts no right-half-plane zero in the loop. The pass device and the IREF copy are cascoded at the same drain voltage.

EN low powers the reference down. PG and the pass gate are held at VDD, VREF and IREF are zero, and only leakage flows. On wake-up the start-up kicks the core while the converter's loop charges X and its compensation capacitor with the copy's current sent to VSS, because that charge would otherwise reach IREF. Once VREF has passed the start-up's detector and the core current flows, a slow ramp (REL) moves the copy's current over to the IREF pin. With EN rising as a logic edge, IREF rises to its final value without overshoot. An EN ramp of a few hundred microseconds fails this: IREF then overshoots its final value on wake-up.

Every block is hand-written SPICE on sg13_lv MOS, npn13G2, rhigh, rppd and cap_cmim. The IP holds no logic. Trim and enable are pins that drive transistor inverters and switches, so there is no synthesis and no OpenROAD flow. A real-number SystemVerilog model of VREF and IREF (model/) serves the chip's top-level runs, and doc/datasheet.md describes the IP for the designer who integrates it.

```
              VDD
   EN ───────┬─────────────────────────────────────────────┐
             │                                             │
        ┌────▼────┐   PG ┌──────────────────┐  VREF  ┌─────▼─────────────────────┐
        │ startup ├─────►│ bandgap_core     ├───────►│ converter                 ├──► IREF
        │         ├──┐   │ Q1:Q2 = 16:128   │        │ first stage, pass PMOS,   │
        └────▲────┘  │   │ R1 R2 R3 R4 rhigh│        │ IREF copy and dump, Cc    │
             │ VREF  │   └──┬──────────▲────┘        └──▲──┬───────▲──────▲──────┘
             │       │    VA│VB        │PG          REL │  │ X  XS │      │PG (bias)
             │       │   ┌──▼──────────┴────┐           │ ┌▼───────┴──────┴──────┐
             └───────┼───┤ bandgap_amplifier│           │ │ trim_resistor        │◄── TRIM[4:0]
                     │   └──────────────────┘           │ │ 47 fixed + 16..1 rppd│
                     │ REL                              │ └──────────────────────┘
                     └──────────────────────────────────┘
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V, 0 to 70 C |
| EN | input, driven as a logic edge (not a ramp) or tied to VDD | high runs the reference, low powers it down (PG and the pass gate held at VDD, VREF and IREF at zero); a CMOS input whose only loads are two small gates |
| TRIM4 to TRIM0 | input, the five pins changing together on 1 ns edges | trim word, binary weighted, nominal 10000; a 1 shorts its segment of the trim resistor |
| VREF | output | 600 mV, about 1.3 MOhm source resistance, for gates and a capacitor to VSS only, 1 pF in all, as in every testbench (with VREF unloaded the IREF supply-step peak exceeds 10%) |
| IREF | output | 250 nA sourced into the user's NMOS mirror, with its terminal from about 0.3 V up to VDD - 0.3 V |

## Results

The figures come from the clean-clone CI run of commit d9cd565, in which `make test` ran the six configurations side by side. signoff/bandgap_core.toml ends in SIGNOFF PASS: the drawn core has no DRC error, LVS matches (363 devices and 6 ports), the extraction gives 1485 fF of wiring, the core takes 23,543 um2, and its planted fault is caught. signoff/bandgap_amplifier.toml ends in SIGNOFF PASS: no DRC error, LVS matches (8 devices and 5 ports), 328 fF of wiring, 2,928 um2, and its planted layout fault is caught. signoff/startup.toml ends in SIGNOFF PASS: no DRC error, LVS matches (19 devices and 6 ports), 287 fF of wiring, 1,926 um2, and its planted layout fault is caught. signoff/converter.toml ends in SIGNOFF PASS: no DRC error, LVS matches (26 devices and 9 ports), 431 fF of wiring, 7,161 um2, and its planted layout fault is caught. signoff/trim_resistor.toml ends in SIGNOFF PASS: no DRC error, LVS matches (106 devices and 8 ports), 913 fF of wiring, 7,818 um2, and its planted layout fault is caught. signoff/tsubiasref.toml ends in SIGNOFF PASS: its 26 gating rows are met with every mismatch sample run, and so are its two stretch rows. Its three planted faults are caught: fault_converter_compensation fails converter_phase_margin in all 36 of its runs (2.4 to 14.3 degrees), fault_trim_segment_weight fails model_agreement at every corner (14.6%), and fault_converter_release fails wake_iref_peak in all 12 of its runs (1,351 to 1,912%). Each circuit fault reaches the simulation through the redrawn GDS of its block, since every testbench of signoff/tsubiasref.toml simulates all five blocks extracted from their layouts, with only the top level's wiring estimated. Rows run at the typical, slow (ss, wcs, 1.14 V, 0 C) and fast (ff, bcs, 1.32 V, 70 C) corners, each also at both supply and temperature ends where the row asks for them. The worst value over those runs is given, with the run that made it.

| Row | Limit | Worst | Run |
|---|---|---|---|
| VREF at typical, 1.2 V, 27 C | 588 to 612 mV | 599.2 mV | function, typ |
| IREF at 10000, untrimmed, typical | 242.5 to 257.5 nA | 249.4 nA | function, typ |
| Supply current with IREF, typical | at most 5 uA | 2.50 uA | function, typ |
| VREF at every corner and end | 582 to 618 mV | 597.4 mV | function, fast at 1.14 V and 70 C |
| Start-up, VREF within 1% after a 10 us ramp | at most 500 us | 62.4 us | function, slow at 1.14 V and 0 C |
| VREF drift, box method, untrimmed | at most 60 ppm/C | 34.9 ppm/C | drift, fast at 1.14 V |
| VREF drift with the core extracted (bandgap_core configuration) | at most 60 ppm/C | 34.0 ppm/C | drift, fast at 1.14 V |
| Converter phase margin with the converter extracted (converter configuration) | at least 45 deg | 54.6 deg | converter_loop, fast at 1.32 V and 70 C |
| Bandgap phase margin with the OTA extracted (bandgap_amplifier configuration) | at least 45 deg | 60.4 deg | bandgap_loop, slow |
| Start-up with the start-up extracted (startup configuration) | at most 500 us | 65.5 us | function, slow |
| IREF error after trim with the trim resistor extracted (trim_resistor configuration) | at most 5% | 1.53% | trim, fast |
| IREF error after trim, both loads | at most 5% | 1.55% | trim, fast |
| Trim span each way from 10000 | at least 20% | 24.1% | trim, fast |
| Converter phase margin, words 00000, 10000, 11111 | at least 45 deg | 54.5 deg | converter_loop, fast at 1.32 V and 70 C, word 00000 |
| Bandgap phase margin | at least 45 deg | 59.0 deg | bandgap_loop, fast at 1.14 V and 0 C |
| Trim step 10000 to 01111, settling to 1% | at most 100 us | 1.47 us | trim_step, slow at 1.32 V and 70 C |
| Trim step peak deviation, the five pins together on 1 ns edges | under 5% | 2.90% | trim_step, fast at 1.32 V and 0 C |
| Model IREF against the transistors, all 32 words, 27 C, 1.2 V | at most 1.5% | 0.064% | model, fast |
| VREF PSRR at 100 Hz (stretch) | at least 40 dB | 53.4 dB | psrr, fast |
| VREF drift under mismatch, mean plus 3 sigma (stretch) | at most 100 ppm/C | 84.7 ppm/C | drift, typ, 30 seeded samples |

The project adds thirteen rows of its own to the same configuration:

| Row | Limit | Worst | Run |
|---|---|---|---|
| VREF overshoot after the supply ramp (startup_peak) | at most 10% | 3.07% | function, typ at 1.32 V and 0 C |
| VREF under mismatch, mean minus and plus 3 sigma (vref_mismatch) | 582 to 618 mV | 585.6 to 614.7 mV | vref, typ, 100 seeded samples |
| IREF after trim under mismatch, every sample (iref_trimmed_mismatch) | at most 5% | 1.73% | trim, every corner, 30 seeded samples each, fast sample 24 |
| IREF peak deviation after each 1 us supply edge between 1.14 and 1.32 V, VREF with 1 pF (iref_supply_step_peak) | at most 10% | 3.66% | supply_step, fast at 70 C |
| IREF back within 1% after each supply edge (iref_supply_step_settling) | at most 20 us | 8.53 us | supply_step, slow at 70 C |
| IREF peak above its final value after the supply ramp (powerup_iref_peak) | at most 10% | 0.34% | function, fast at 1.14 V and 0 C |
| Wake-up, EN rising until IREF and VREF stay within 1%, after EN low for 1 ms and for 2 us (wake_time) | at most 100 us | 93.4 us | enable, slow at 1.14 V and 0 C, 2 us low |
| IREF peak above its final value on wake-up (wake_iref_peak) | at most 10% | 0.39% | enable, fast at 1.14 V and 0 C |
| VREF peak above its final value on wake-up (wake_vref_peak) | at most 10% | 3.84% | enable, typ at 1.32 V and 0 C |
| Supply current with EN low, words 10000 and 01111 (off_supply_current) | at most 100 nA | 44.3 nA | enable, fast at 1.32 V and 70 C |
| The same at typical, 1.2 V, 27 C (off_supply_current_typical) | at most 10 nA | 2.85 nA | enable, typ |
| Static current into EN, high and low (en_current) | at most 1 nA | 0.19 nA | enable, fast at 1.32 V and 70 C |
| IREF with EN low, while the word changes (off_iref) | at most 1 nA | 0.13 nA | enable, fast at 1.32 V and 0 C |

The wake-up leaves the least margin: 93.4 us against 100 us at the slow corner, 1.14 V and 0 C, after EN low for 2 us (87.2 us before the bandgap OTA and the start-up were drawn). VREF under mismatch is read over 100 samples and keeps 3.6 mV from the lower limit and 3.3 mV from the upper one, where over the first 30 of the same samples it had kept only 0.19 mV at the top (doc/mismatch.md has the share of each device group). signoff/pending holds only the whole IP as one macro (third phase), with its reason. doc/failures.md records the attempts that led here.

A clean-clone run of .ci/run at commit d9cd565 took 22.3 minutes on 8 cores and 155 core-minutes of CPU (9,134 s user and 148 s sys). The next run, of commit 42bebf0, which changed only documents, took 23.3 minutes and 165 core-minutes (9,759 s user and 154 s sys) on the same machine, so a run's CPU time varies by several percent from one run to the next. On the same machine the run of commit 7be1da7, with the same circuit, had taken 33.5 minutes and 241 core-minutes (the run of 4ab7b1b on an earlier machine took 22.5 minutes and 159). The testbenches now search the trim word by successive approximation instead of sweeping all 32 words, hold their steps to 0.24 us only where the circuit moves (two capacitors that follow a sine and a cosine) instead of everywhere, power up for the operating point in steps of up to 1 us where that leaves the figures unchanged, and run on KLU where the default solver was not needed; doc/failures.md gives each change with what it moved. Counted from the CPU time of single runs at typical and the number of runs, the largest shares now go to the trim testbench (96 runs of about 32 s, against 47 s with all 32 words swept), the converter loop (36 runs of about 45 s: its row, the compensation fault and the converter's own configuration), the drift testbench (48 runs of about 20 s), the EN testbench (25 runs), the 100 VREF mismatch samples (about 5 s each), the model testbench (6 runs of about 90 s), the DRC of the five blocks (about 80 s each on one thread) and the unit tests (489 s beside the configurations).

## Blocks

| Block | File | Ports |
|---|---|---|
| bandgap_core | design/bandgap_core.spice | VDD VSS PG VA VB VREF |
| bandgap_amplifier | design/bandgap_amplifier.spice | VDD VSS VB VA PG |
| startup | design/startup.spice | VDD VSS EN VREF PG REL |
| converter | design/converter.spice | VDD VSS EN VREF X XS PG IREF REL |
| trim_resistor | design/trim_resistor.spice | VDD VSS X TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 |
| tsubiasref | design/tsubiasref.spice | VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF |

The converter senses X on its own port XS, which the top level joins to X. Every testbench instantiates benches/probed.spice, which is the top level with PG, XS and the core's supply pin (VDDC) brought out. The loop testbenches open the converter loop between X and XS and the bandgap loop at PG, and the others join the pairs directly. A unit test checks that the two netlists agree once the breaks are joined.

Every block is drawn (layout/README.md describes the layouts). The schematics carry no estimated wire loads, and every testbench of signoff/tsubiasref.toml simulates all five extracted netlists, with only the top level's wiring estimated in benches/probed.spice. Each block also has a configuration of its own (signoff/bandgap_core.toml, signoff/bandgap_amplifier.toml, signoff/startup.toml, signoff/converter.toml and signoff/trim_resistor.toml) with its DRC, LVS, extraction, one row on that block extracted and a planted layout fault. The blocks are not yet assembled into one macro.

Resistor strings are instanced unit by unit. Each string is written as one `* units` line in the block file, and design/units.py types out the units below it between two marker lines that say the block is generated (`make generated`, checked by `make check-generated`).

## Testbenches

Every testbench holds the whole circuit. VDD comes through 10 Ohm, EN and TRIM through 2 kOhm with real edges (1 ns for the trim step), VREF carries 1 pF, and IREF sinks into a cascoded sg13_lv NMOS mirror (benches/sink.spice). Each testbench prints the core current beside its figures (the current into the core's supply pin, about 1.35 uA) and prints no figure when it is under 0.9 uA, so a zero-state run fails its row. Supply current comes from a transient and includes the current drawn from EN. A failed operating point stops the run at once, because the configurations turn off ngspice's transient fallback. ngspice's gmin stepping does not find every fresh operating point of this netlist, so no testbench relies on it. The trim testbench measures in power-up transients (run by the model testbench, it sweeps all 32 words and so gives the model the words on transistors), the drift testbench takes its operating point from a power-up and sweeps from there, and the AC, noise and transient testbenches take theirs from a power-up from zero of 100 to 200 us (ngspice's transient operating point with every kind of stepping switched off). The transients hold their steps to 0.24 us while the circuit starts or wakes, with two capacitors that follow a sine and a cosine, and let them grow to 1 us elsewhere.

| Testbench | Analysis | Figures |
|---|---|---|
| function | 10 us supply ramp, transient to 1 ms, word 10000 | vref_mv iref_na idd_ua settle_us vref_peak_pct iref_peak_pct |
| vref | operating point after a 200 us power-up from zero, word 10000, for the mismatch row (each sample gives the VREF of the function testbench in about a third of its CPU time) | vref_mv iref_na |
| drift | power-up transient for the operating point at 27 C, then DC temperature sweeps from there to 0 C and to 70 C, box method, word 10000 | tc_ppm, and the start-up's current into PG at 70 C |
| trim | power-up transients on one die: at 27 C and 1.2 V a search of the word by successive approximation, as a tester trims (words 00000, 10000 and 11111, bits 3 to 0 tried on the word kept, then the next word up where no hold has read it, each held 30 us and checked as settled; the model testbench instead sweeps all 32 words and writes them to words.txt), then at 0 C and at 70 C with the chosen word at each supply end (and the corner's own supply), into the sink and with IREF held at VDD - 0.3 V | iref_error_pct span_pct |
| converter_loop | loop gain by double injection between X and XS at words 00000, 10000, 11111, from 0.1 Hz | pm_deg, with gm2, C1, gmc and the unity-gain frequency |
| bandgap_loop | loop gain by double injection at PG | pm_deg |
| trim_step | transient, 10000 to 01111 with 1 ns edges | settle_us peak_pct, with the signed peak |
| supply_step | transient from an operating point at 1.14 V, supply up to 1.32 V and back with 1 us edges 100 us apart, word 10000 | settle_us peak_pct for IREF after each edge, vref_settle_us vref_peak_pct for VREF |
| psrr | AC from VDD at 100 Hz, and from 10 Hz to 10 MHz for the datasheet's curves (psrr_sweep.txt: VREF rejection in dB, IREF change in % per volt) | psrr_db |
| model | a command (benches/model.py): block simulations for the model's parameters, the whole circuit at all 32 words at 27 C and 1.2 V from the trim testbench's word sweep, then the model at the same words in Icarus Verilog and Verilator | iref_error_pct, with the parameters it measured |
| enable | from the running reference, EN low for 1 ms and then for 2 us, word 10000 (01111 for part of the 1 ms) | wake_us (both outputs within 1%) iref_peak_pct vref_peak_pct stop_us off_current_na off_iref_na en_current_na on_current_ua |
| noise | .noise of VREF and of IREF (through a 1 V/A sense), word 10000 | densities at 100 Hz and 10 kHz, VREF noise from 0.1 to 10 Hz |

The noise testbench carries no row, so `signoff run` leaves it out. Its figures in the datasheet come from `signoff sim` at each corner, which `make plots` runs.

benches/measure.py turns the loop and transient tables that ngspice writes into phase margin, settling and EN timing figures. It has its own tests in tests/test_measure.py, and the model testbench's own measurement code has its tests in tests/test_model_bench.py.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Icarus Verilog, Verilator and the IHP SG13G2 PDK under PDK_ROOT. `make plots` also needs matplotlib, which it installs with pip when it is missing. signoff judges what the project has built and prints its verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which is printed in CI.

On a fresh machine these commands do all the set-up:

| Command | What it does |
|---|---|
| `make sim` | the whole reference at typical, 1.2 V and 27 C, printing VREF (vref_mv), IREF (iref_na) and supply current (idd_ua) |
| `make gds` | draws every block (bandgap core, bandgap OTA, start-up, converter, trim resistor) into build/gds/, which every configuration reads |
| `make test` | the GDS, then the unit tests (the model's self-checking testbench in Icarus Verilog and Verilator among them) beside `signoff run` whole on each configuration in signoff/, all side by side, each printed as it ends |
| `make model-test` | the model's tests alone (tests/test_model.py), its testbenches in both simulators |

signoff/tsubiasref.toml holds every row of the specification for the whole circuit. signoff/bandgap_core.toml holds the drawn core's DRC, LVS, extraction and its drift row, signoff/bandgap_amplifier.toml the OTA's with the bandgap loop's phase margin, signoff/startup.toml the start-up's with the power-up settling, signoff/converter.toml the converter's with its loop phase margin, and signoff/trim_resistor.toml the trim resistor's with the trimmed IREF.

These design runs stay outside CI, and each writes files that say they are generated:

| Command | Table |
|---|---|
| `make unit-steps` | doc/unit_steps.md, R3 (with R2) and R4 of the core stepped by whole units |
| `make mismatch-table` | doc/mismatch.md, VREF spread and drift under mismatch by device group |
| `make crossings` | doc/crossings.md, the shortest testbench of each block at the crossings of the ranges (benches/crossings.toml) |
| `make png` | doc/bandgap_core_layout.png, doc/bandgap_amplifier_layout.png, doc/startup_layout.png, doc/converter_layout.png and doc/trim_resistor_layout.png, pictures of the drawn blocks |
| `make plots` | the datasheet's curves in doc/ (doc/plot_curves.py, through `signoff sim`) |
| `make model-params` | model/tsubiasref_typ.params, _slow and _fast, the model's parameters at each corner from the model testbench |

## Model

model/tsubiasref_model.sv gives VREF and IREF as real numbers against temperature, supply, EN and the trim word, with its parameters read from a file at time zero (`+tsubiasref_params=PATH`). The model testbench makes those parameters from block simulations at the same corner and holds the model to the transistors at all 32 words. model/tsubiasref_model_tb.sv checks the model itself (no NaN after EN rises, zero with EN low, no IREF above its final value on wake-up, IREF falling as the trim resistance rises, VREF within 582 to 618 mV over the ranges) and runs in both simulators among the unit tests. Verilator has two-state logic, so its run leaves out the checks of an unknown EN or trim bit, and says so. The datasheet gives the equations and shows how to instantiate the model.

## Documents

doc/datasheet.md is the IP's datasheet. doc/design_review.rst holds the review of the plan and of the landed circuit, with the testbench that covers each finding, and doc/failures.md the design failures met so far with their causes and fixes. The circuit follows *Sub-1V Bandgap Voltage Reference Circuit and Voltage to Current Converter* (M. J. C. D. C. Vaz, MSc thesis, Instituto Superior Tecnico, 2020), sections 3.1, 3.2, 4.1 and 4.2.
