# tsubiasref datasheet

tsubiasref is a 600 mV bandgap voltage reference with a trimmed 250 nA current reference, on IHP SG13G2 at 1.2 V. It biases the amplifiers of a wearable biopotential chip and draws 2.5 uA at typical with IREF included. A current-mode (Banba) bandgap makes VREF, and a converter forces VREF across a 2.4 MOhm rppd resistor with a 5-bit binary trim. A PMOS copy of the resistor current leaves the IP on IREF. The converter's amplifier is a two-stage OTA whose second stage is the pass PMOS, so its phase margin holds at every trim word. Its compensation capacitor works into a cascode of the first stage instead of the pass gate, so IREF holds through supply edges.

## Block diagram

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

The IP holds no logic. EN and TRIM4 to TRIM0 drive transistor inverters and switches directly, so there is nothing to synthesise.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.14 to 1.32 V |
| VSS | supply | ground |
| EN | input, CMOS at VDD | high runs the reference, low powers it down |
| TRIM4 to TRIM0 | input, CMOS at VDD | trim word, TRIM4 the most significant bit, nominal 10000 |
| VREF | output | 600 mV, about 1.3 MOhm source resistance, for gates and a capacitor to VSS only, 1 pF in all |
| IREF | output | 250 nA sourced into an NMOS mirror |

A 1 on a trim pin shorts its segment of the trim resistor, so a higher word gives more current. EN and the trim pins drive gates only.

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Supply VDD | 1.14 | 1.32 | V |
| Temperature | 0 | 70 | C |
| IREF terminal voltage | a cascoded NMOS mirror's input (0.33 V at typical) | VDD - 0.3 | V |
| VREF load | 1 | 1 | pF to VSS, gates and capacitors only |
| EN edges | 1 | 1 | ns, a logic edge, not a ramp (or EN tied to VDD as the supply ramps) |
| TRIM edges | 1 | 1 | ns, the five pins changing together |

The user's gates on VREF count towards its 1 pF, and a capacitor to VSS makes up the rest. With less than 1 pF on VREF, VREF and IREF move further on a supply edge; with VREF unloaded the IREF supply-step peak exceeds 10%.

## Electrical characteristics

Every figure below comes from ngspice with all five blocks extracted from their layouts and only the top level's wiring estimated, except the model's own figures. IREF sinks into a cascoded sg13_lv NMOS mirror and VREF carries 1 pF in every testbench. Min and max are taken over the typical (tt), slow (ss, wcs, 1.14 V, 0 C) and fast (ff, bcs, 1.32 V, 70 C) corners and, where the Conditions column says "ends", over 1.14 and 1.32 V at 0 and 70 C at each corner. Typ is the typical corner at 1.2 V and 27 C unless stated. The Run column names the run. "signoff run" is the `signoff run signoff/tsubiasref.toml` of the clean-clone CI run of commit d9cd565, and "sim" is `signoff sim signoff/tsubiasref.toml BENCH --corner C --samples 0` at each corner, made by `make plots` at commit dd8144b. Since then the noise testbench is unchanged, and the supply rejection testbench moved to KLU, on which it gave the same rejection at 100 Hz to six digits at typical; its curves were not drawn again.

### Voltage reference

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| VREF | untrimmed, ends | 597.4 | 599.2 | 601.9 | mV | signoff run, function |
| VREF drift, box method | 0 to 70 C, each corner at 1.14, 1.2 and 1.32 V | 2.3 | 5.4 | 34.9 | ppm/C | signoff run, drift |
| VREF under mismatch | typical, mean minus and plus 3 sigma, 100 samples | 585.6 | | 614.7 | mV | signoff run, vref |
| VREF drift under mismatch | typical, mean plus 3 sigma, 30 samples | | | 84.7 | ppm/C | signoff run, drift |
| VREF PSRR at 100 Hz | each corner | 53.4 | 56.2 | 63.0 | dB | signoff run, psrr |
| VREF PSRR, least from 10 Hz to 10 MHz | each corner, near 100 kHz | 17.7 | 18.5 | 19.9 | dB | sim, psrr |
| VREF peak deviation after a supply edge | 1.14 to 1.32 V and back, 1 us edges, each corner at its own temperature | 2.01 | 2.23 | 2.37 | % | sim, supply_step |
| VREF settling to 1% after a supply edge | same | 2.76 | 3.39 | 3.94 | us | sim, supply_step |
| VREF noise density at 100 Hz | each corner | 2.73 | 3.12 | 3.42 | uV/sqrt(Hz) | sim, noise |
| VREF noise density at 10 kHz | each corner | 1.22 | 1.45 | 1.60 | uV/sqrt(Hz) | sim, noise |
| VREF noise, 0.1 to 10 Hz | each corner | 52.6 | 59.5 | 65.2 | uV rms | sim, noise |
| Bandgap loop phase margin | ends | 59.0 | | 68.5 | deg | signoff run, bandgap_loop |

With every block extracted the typical corner's noise lies between the fast and slow corners' again. The run before the bandgap OTA and the start-up were drawn, with the release ramp's source at w=0.25u l=16u and those two blocks as schematics, gave 2.36 uV/sqrt(Hz) at 100 Hz and 45.1 uV rms at typical, the lowest of the three, and the cause was not found.

### Current reference

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| IREF at word 10000, untrimmed | ends | 225.9 | 249.4 | 278.1 | nA | signoff run, function |
| IREF error from 250 nA after trim | one word a corner chosen at 27 C and 1.2 V, ends, into the mirror and at VDD - 0.3 V | | | 1.55 | % | signoff run, trim |
| IREF error after trim under mismatch | 30 samples at each corner, same conditions | | | 1.73 | % | signoff run, trim |
| Trim range each way from word 10000 | each corner | 24.1 | | 25.8 | % | signoff run, trim |
| Trim step 10000 to 01111, settling to 1% | the five pins together, 1 ns edges, ends | 1.03 | | 1.47 | us | signoff run, trim_step |
| Trim step peak deviation | the five pins together, 1 ns edges, ends | 2.45 | | 2.90 | % | signoff run, trim_step |
| Converter loop phase margin | words 00000, 10000, 11111, ends | 54.5 | | 78.4 | deg | signoff run, converter_loop |
| Converter loop unity-gain frequency | words 00000, 10000, 11111, ends | 71 | | 179 | kHz | signoff run, converter_loop |
| IREF peak deviation after a supply edge | 1.14 to 1.32 V and back, 1 us edges, word 10000, each corner at 0 and 70 C | 1.31 | | 3.66 | % | signoff run, supply_step |
| IREF settling to 1% after a supply edge | same | 3.72 | | 8.53 | us | signoff run, supply_step |
| IREF noise density at 100 Hz | each corner | 1.92 | 1.94 | 1.94 | pA/sqrt(Hz) | sim, noise |
| IREF noise density at 10 kHz | each corner | 0.80 | 0.82 | 0.82 | pA/sqrt(Hz) | sim, noise |
| IREF change per volt on VDD at 100 Hz | each corner | 0.21 | 0.32 | 0.32 | %/V | sim, psrr |
| IREF change per volt on VDD at 100 kHz, approximate | each corner, EN and TRIM driven from a quiet source, not from VDD; the figure depends on the operating point, and a DC operating point gives more | 7.5 | 10.7 | 17.1 | %/V | sim, psrr |

### Supply and timing

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Supply current, EN high, IREF included | ends | 1.94 | 2.50 | 3.58 | uA | signoff run, function |
| Supply current, EN low | words 10000 and 01111, ends | 0.41 | 2.85 | 44.3 | nA | signoff run, enable |
| Current into EN | EN high and EN low, ends | | 0.049 | 0.19 | nA | signoff run, enable |
| IREF with EN low | while the word changes, ends | | 0.075 | 0.13 | nA | signoff run, enable |
| Start-up, VREF within 1% after a 10 us supply ramp | EN tied high, ends | 26.5 | 37.2 | 62.4 | us | signoff run, function |
| VREF overshoot after the supply ramp | ends | 0.52 | 0.89 | 3.07 | % | signoff run, function |
| IREF overshoot after the supply ramp | ends | 0.13 | 0.19 | 0.34 | % | signoff run, function |
| Wake-up, EN rising until VREF and IREF stay within 1% | after EN low for 1 ms, ends | 32.5 | 52.5 | 89.7 | us | signoff run, enable |
| Wake-up, the same | after EN low for 2 us, ends | 33.5 | 54.2 | 93.4 | us | signoff run, enable |
| VREF peak above its final value on wake-up | both wake-ups, ends | 0.48 | 0.90 | 3.84 | % | signoff run, enable |
| IREF peak above its final value on wake-up | both wake-ups, ends | 0.13 | 0.19 | 0.39 | % | signoff run, enable |
| Stop time, EN falling until VREF and IREF stay under 1% | ends | 4.9 | 7.1 | 9.3 | us | signoff run, enable |

The supply current with EN high includes what the EN driver delivers, and with EN low it is the current into VDD and EN together. With EN low it is lowest at the slow corner, 1.14 V and 0 C, and highest at the fast corner, 1.32 V and 70 C, where gate and junction leakage grow. The wake-up is longest at the slow corner, 1.14 V and 0 C, and about as long after 2 us low as after 1 ms, since PG is back at VDD within the 2 us and the core starts again from the start-up's kick.

### Model

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Model IREF against the transistors | all 32 words, 27 C, 1.2 V, Icarus Verilog and Verilator | 0.024 | 0.037 | 0.064 | % | signoff run, model |

## Power-down and wake-up

With EN low, PG and the converter's pass gate are held at VDD. The core, the OTA, the converter and the start-up then carry no current, VREF and IREF fall to zero within the stop time, and the supply current is leakage. The trim pins may change while EN is low and the outputs stay at zero.

When EN rises, the start-up pulls PG down until VREF passes its detector, near 0.38 V. The converter's loop runs as soon as the core current flows, but the copy's current goes to VSS while the loop charges X and its 4 pF compensation capacitor, because that charge is several times IREF for the first microseconds. Once the detector has fallen, a copy of the core current charges a 0.7 pF ramp (REL), and as REL passes the copy cascode's bias the current moves over to the IREF pin, which reaches half its final value 11 to 38 us after the detector falls. With EN rising as a logic edge, IREF therefore rises to its final value without overshoot, and the wake-up time counts until both outputs stay within 1% of their final values. The same order holds when EN is tied to VDD and the supply ramps up. An EN ramp of a few hundred microseconds fails this: IREF then overshoots its final value on wake-up. The start-up releases REL once the core runs, while the converter's pull-up on the pass gate, gated by EN itself, is still partly on, so the loop is still charging X and Cc when REL hands the copy's current to the pin. When EN falls, the copy's current goes to the dump again within nanoseconds and the pass gate rises over about 1 us, so IREF falls with at most a 12% bump of about 10 ns (slow corner, 7% at typical). The wake-up is slowest at the slow corner, 1.14 V and 0 C, where the core alone takes about half of it.

## Trimming

IREF follows the trim resistance, which is 47 fixed rppd units plus each open segment (16, 8, 4, 2 and 1 units for TRIM4 to TRIM0), about 38.7 kOhm a unit at typical. Word w (as a number, 0 to 31) shorts w units, so

    IREF(w) = IREF(16) * 62 / (78 - w)

to within 0.2% at typical (the model testbench's 32 words on transistors), where the switch resistance makes the difference. One step moves IREF by 1.3% from word 00000 and by 2.1% into word 11111.

The trim-step figures hold with the five pins changing together on 1 ns edges. A change in which rising bits lead falling bits, or slower edges, passes through a higher word, up to 11111, whose closed switches discharge the 3 pF reservoir at the top of the trim section. The loop hands its recharge to IREF, which can then peak past 5% (TRIM4 falling 1 ns after the others rise fails so at the fast corner).

Trim once, at 27 C and 1.2 V, with IREF sunk into its real load:

1. Measure IREF at word 10000.
2. Compute w = 78 - 62 * IREF(16) / 250 nA, and try the two whole words around it.
3. Keep the word whose IREF lies nearer 250 nA.

For example, 240 nA at 10000 gives w = 18.5, so words 18 (10010) and 19 (10011) are measured. The trim testbench searches the word on one die by successive approximation, reads the next word up, and keeps the one nearest 250 nA; IREF rises with the word, so that is the nearest of all 32 (on 14 runs at slow and fast the model testbench's sweep of all 32 words on the same testbench chose the same word). The error then stays under 1.55% at every corner and end (the clean-clone CI run of commit d9cd565).

## Using the model

model/tsubiasref_model.sv is a real-number SystemVerilog model of VREF and IREF for top-level runs. It reads as its equations:

    VREF = vref_v + vref_temp1_v_per_c (T - 27) + vref_temp2_v_per_c2 (T - 27)^2 + vref_supply_v_per_v (VDD - 1.2)
    Rtrim = unit_ohm (47 + open segment units) (1 + unit_temp1_per_c (T - 27) + unit_temp2_per_c2 (T - 27)^2) + closed switch resistances
    IREF = copy_ratio (VREF + offset_v) / Rtrim

The outputs are zero until start_us after EN rises, and fall to zero stop_us after EN falls. The latest edge wins when EN toggles faster than that. An unknown trim bit makes IREF NaN, and an unknown EN counts as low.

| Port | Type | Unit |
|---|---|---|
| temp_c | input real | C |
| vdd | input real | V |
| en | input logic | |
| trim | input logic [4:0] | |
| vref | output real | V |
| iref | output real | A |

```systemverilog
tsubiasref_model bias_reference (
    .temp_c(die_temperature), .vdd(supply_level), .en(bias_enable), .trim(bias_trim),
    .vref(vref), .iref(iref)
);
```

The parameters come from a file given by the plusarg `+tsubiasref_params=PATH`. model/tsubiasref_typ.params, tsubiasref_slow.params and tsubiasref_fast.params hold one set for each corner's process models, and `make model-params` writes them again from the model testbench. A missing file, a missing or unknown name or a garbled line stops the run. The same sources compile in Icarus Verilog (`iverilog -g2012`) and Verilator (`verilator --binary --timing`).

The model testbench (`model`, benches/model.py) makes every parameter from block simulations at the same corner, at 27 C and 1.2 V. VREF and its temperature and supply terms come from the bandgap alone, swept over 0 to 70 C and 1.14 to 1.32 V. The unit resistance and its temperature terms come from the trim resistor's fixed string alone, and each switch resistance from the voltage across its closed switch. The copy ratio and offset come from the converter at word 10000 with a probe between the pass device and the trim resistor. The start and stop times come from the EN testbench (benches/enable.sp) at the same corner's models, 27 C and 1.2 V: start_us is the longer of its two wake-up times, until VREF and IREF both stay within 1%. The segment weights are the design's and are never fitted. The testbench then compares the model's IREF at all 32 words with the whole circuit on transistors, read from the trim testbench's word sweep (benches/trim.sp) at the same corner.

Note that the model holds no noise, supply rejection, loop dynamics, trim-step glitch or mismatch. It is compared with the transistors at 27 C and 1.2 V only, and away from there it follows the block simulations' temperature and supply terms. IREF does not depend on its terminal voltage in the model. On transistors the trim testbench holds IREF both into the mirror and at VDD - 0.3 V, and the trimmed error stays under 1.55% in both cases.

## Curves

All curves come from `make plots` (doc/plot_curves.py), which runs `signoff sim` for each testbench and says in each PNG's metadata which run made it.

VREF against temperature at each corner's own supply (drift testbench, word 10000):

![VREF against temperature](vref_temperature.png)

IREF against trim word on transistors and in the model, typical corner, 27 C, 1.2 V (model testbench):

![IREF against trim word](model_iref.png)

Trim step from 10000 to 01111, typical, 1.2 V, 27 C (trim_step testbench):

![Trim step](trim_step_iref.png)

Converter loop gain at words 00000 and 11111, typical, 1.2 V, 27 C (converter_loop testbench):

![Converter loop gain](converter_loop_gain.png)

IREF and VREF through the supply step, 1.14 to 1.32 V and back with 1 us edges through the 10 Ohm source, each corner at its own temperature (supply_step testbench):

![Supply step](supply_step.png)

VREF supply rejection and IREF's change per volt on VDD from 10 Hz to 10 MHz, each corner at its own supply and temperature (psrr testbench, AC). IREF's curve near 100 kHz is approximate, as its row in the table says:

![Supply rejection](supply_rejection.png)

Start-up after the 10 us supply ramp, typical, 1.2 V, 27 C (function testbench):

![Start-up](startup_vref.png)

VREF and IREF after EN rises from 1 ms low and after it falls, each corner at its own supply and temperature (enable testbench):

![EN rise and fall](enable_wake.png)

VREF and IREF noise density at each corner (noise testbench). The kit's rppd and rhigh resistors make both thermal and flicker noise in .noise, as one run of a single resistor of each kind at typical showed:

![Noise density](noise_density.png)

## Layout

Every block is drawn, each by its own klayout.db script (`make gds`), and the pictures below come from those scripts' GDS (`make png`). Each block has zero DRC errors in the kit's deck, matches its schematic in LVS, and has a configuration of its own in which its row is met with the block extracted. The areas are as signoff measures them.

| Block | Size | Area | Matching |
|---|---|---|---|
| bandgap core | 170.2 by 138.4 um | 23,543 um2 | Q1 spread over the middle of a 9 by 16 npn array, the mirror in one row with dummies, R1 to R4 interleaved in one rhigh array |
| bandgap OTA | 105.0 by 27.9 um | 2,928 um2 | the input pair ABBA in one four-gate device on a shared source with dummies, whose common centroid the script checks, the load and tail mirrors each side by side with dummies, the balance capacitor over the pair |
| start-up | 54.8 by 35.2 um | 1,926 um2 | the kick mirror side by side, the detector's pull-up in an NWell of its own on its switched supply, the release capacitor over the rows |
| converter | 129.9 by 55.1 um | 7,161 um2 | pass and copy PMOS, the first-stage pair and the load mirror each ABBA in two fingers with dummies |
| trim resistor | 71.1 by 110.0 um | 7,818 um2 | the fixed string and the five segments interleaved in one rppd row with dummies, both capacitors over the row |

The converter and the trim resistor take 14,979 um2 together, and the bandgap OTA and the start-up 4,854 um2. The blocks are not yet assembled into one macro.

![Bandgap core layout](bandgap_core_layout.png)

![Bandgap OTA layout](bandgap_amplifier_layout.png)

![Start-up layout](startup_layout.png)

![Converter layout](converter_layout.png)

![Trim resistor layout](trim_resistor_layout.png)
