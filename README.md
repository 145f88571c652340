# tsubiasref

tsubiasref is a 600 mV bandgap voltage reference and a trimmed 250 nA current reference on IHP SG13G2, for the bias network of a wearable biopotential chip. It runs from a 1.14 to 1.32 V rail over 0 to 70 C and draws under 5 uA with IREF included. A current-mode (Banba) bandgap with a 1:8 npn13G2 pair and rhigh resistors makes VREF. A converter forces VREF across a 2.4 MOhm rppd resistor with a 5-bit binary trim and copies the resulting current out through a PMOS. Its amplifier is a two-stage Miller OTA whose second stage is the pass PMOS, so the unity-gain frequency does not follow the trim resistance, and a series Rz keeps the right-half-plane zero of the 250 nA pass device out of the loop.

Every block is hand-written SPICE on sg13_lv MOS, npn13G2, rhigh, rppd and cap_cmim. Trim and enable are pins that drive transistor-level switch drivers, so the IP holds no synthesised logic.

```
              VDD
   EN ───────┬──────────────┬──────────────────────────────┐
             │              │                              │
        ┌────▼────┐   PG ┌──▼───────────────┐  VREF  ┌─────▼─────────────────────┐
        │ startup ├─────►│ bandgap_core     ├───────►│ converter                 ├──► IREF
        └────▲────┘      │ Q1:Q2 = 1:8      │        │ first stage, pass PMOS,   │
             │ VREF      │ R1 R2 R3 R4 rhigh│        │ IREF copy, Cc + Rz        │
             │           └──┬──────────▲────┘        └─────┬───────▲──────▲──────┘
             │            VA│VB        │PG               X │    XS │      │PG (bias)
             │           ┌──▼──────────┴────┐        ┌─────▼───────┴──────┴──────┐
             └───────────┤ bandgap_amplifier│        │ trim_resistor             │◄── TRIM[4:0]
                         └──────────────────┘        │ 47 fixed + 16..1 rppd     │
                                                     └───────────────────────────┘
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V, 0 to 70 C |
| EN | input | high runs the reference, low powers it down (PG held at VDD, VREF and IREF go to 0); the start-up's VREF detector is supplied from EN and draws up to about 50 nA from it |
| TRIM4 to TRIM0 | input | trim word, binary weighted, nominal 10000; a 1 shorts its segment of the trim resistor |
| VREF | output | 600 mV, about 1.3 MOhm source resistance, for gate loads only |
| IREF | output | 250 nA sourced into the user's NMOS mirror, with its terminal from about 0.3 V up to VDD - 0.3 V |

## Results

All figures are on transistors (schematics with estimated wire loads; no block is drawn yet). They come from one `signoff run signoff/tsubiasref.toml` (verdict SIGNOFF OPEN, open only for the model row) at the typical, slow (ss, wcs, 1.14 V, 0 C) and fast (ff, bcs, 1.32 V, 70 C) corners, each also at both supply and temperature ends where the row asks for them. The worst value over those runs is given, with the run that made it.

| Row | Limit | Worst | Run |
|---|---|---|---|
| VREF at typical, 1.2 V, 27 C | 588 to 612 mV | 596.4 mV | function, typ |
| IREF at 10000, untrimmed, typical | 242.5 to 257.5 nA | 249.1 nA | function, typ |
| Supply current with IREF, typical | at most 5 uA | 2.59 uA | function, typ |
| VREF at every corner and end | 582 to 618 mV | 596.3 mV | function, typ at 1.14 V and 70 C |
| Start-up, VREF within 1% after a 10 us ramp | at most 500 us | 16.6 us | function, slow at 1.14 V and 0 C |
| VREF drift, box method, untrimmed | at most 60 ppm/C | 20.7 ppm/C | drift, slow at 1.32 V |
| IREF error after trim, both loads | at most 5% | 2.05% | trim, fast |
| Trim span each way from 10000 | at least 20% | 24.1% | trim, fast (word 11111) |
| Converter phase margin, words 00000, 10000, 11111 | at least 45 deg | 92.2 deg | converter_loop, fast at 1.14 V and 70 C |
| Bandgap phase margin | at least 45 deg | 72.0 deg | bandgap_loop, fast at 1.32 V and 0 C |
| Trim step 10000 to 01111, settling to 1% | at most 100 us | 1.36 us | trim_step, slow at 1.32 V and 70 C |
| Trim step peak deviation | under 5% | 2.05% (positive) | trim_step, fast at 1.32 V and 70 C |
| Model IREF against the transistors | at most 1.5% | not built | pending |
| VREF PSRR at 100 Hz (stretch) | at least 40 dB | 51.4 dB | psrr, fast |
| VREF drift under mismatch, mean plus 3 sigma (stretch) | at most 100 ppm/C | 355 ppm/C, unmet | drift, typ, 30 seeded samples |

The mismatch row is a stretch row and gates nothing. On this first cut the 30 samples spread VREF by 27 mV (one sigma), mostly from the offset of the bandgap OTA, and the row stays in signoff/pending until mismatch is worked on.

## Blocks

| Block | File | Ports |
|---|---|---|
| bandgap_core | design/bandgap_core.spice | VDD VSS PG VA VB VREF |
| bandgap_amplifier | design/bandgap_amplifier.spice | VDD VSS VB VA PG |
| startup | design/startup.spice | VDD VSS EN VREF PG |
| converter | design/converter.spice | VDD VSS EN VREF X XS PG IREF |
| trim_resistor | design/trim_resistor.spice | VDD VSS X TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 |
| tsubiasref | design/tsubiasref.spice | VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF IREF |

The converter senses X on its own port XS, which the top level joins to X. The loop testbenches open the converter loop there and the bandgap loop at PG, through benches/probed.spice, which is the top level with those nets brought out (a unit test checks that the two netlists agree once the breaks are joined).

Resistor strings are instanced unit by unit. Each string is written as one `* units` line in the block file, and design/units.py types out the units below it between two marker lines that say the block is generated (`make generated`, checked by `make check-generated`).

## Testbenches

Every testbench holds the whole circuit. VDD comes through 10 Ohm, EN and TRIM through 2 kOhm with real edges (1 ns for the trim step), VREF carries 1 pF, and IREF sinks into a cascoded sg13_lv NMOS mirror (benches/sink.spice). Each DC or AC testbench prints the Q1 collector current beside its figure and prints no figure when the core is off, so a zero-state run fails its row. Supply current comes from the power-up transient and includes the current drawn from EN.

| Testbench | Analysis | Figures |
|---|---|---|
| function | 10 us supply ramp, transient to 1 ms, word 10000 | vref_mv iref_na idd_ua settle_us |
| drift | DC temperature sweep 0 to 70 C, box method, word 10000 | tc_ppm, and the start-up's current into PG at 70 C |
| trim | word search at 27 C and 1.2 V, then both supply and temperature ends, into the sink and at VDD - 0.3 V | iref_error_pct span_pct |
| converter_loop | loop gain by double injection between X and XS at words 00000, 10000, 11111 | pm_deg, with gm2, C1 and the unity-gain frequency |
| bandgap_loop | loop gain by double injection at PG | pm_deg |
| trim_step | transient, 10000 to 01111 with 1 ns edges | settle_us peak_pct, with the signed peak |
| psrr | AC from VDD to VREF at 100 Hz | psrr_db |

benches/measure.py turns the loop and transient tables that ngspice writes into phase margin and settling figures. It has its own tests in tests/test_measure.py.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the IHP SG13G2 PDK under PDK_ROOT. signoff judges what the project has built and prints its verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), which is printed in CI.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make sim` | the whole reference at typical, 1.2 V and 27 C, printing VREF (vref_mv), IREF (iref_na) and supply current (idd_ua) |
| `make test` | the unit tests, then `signoff run` whole on each configuration in signoff/ |

`make unit-steps` is a design run outside CI that steps R3 (with R2) and R4 of the core by whole units and writes doc/unit_steps.md.

## Documents

doc/design_review.rst holds the review of the plan with the testbench that covers each finding, and doc/failures.md the design failures met so far with their causes and fixes. The circuit follows *Sub-1V Bandgap Voltage Reference Circuit and Voltage to Current Converter* (M. J. C. D. C. Vaz, MSc thesis, Instituto Superior Tecnico, 2020), sections 3.1, 3.2, 4.1 and 4.2.
