# Layout

Every block is drawn: the bandgap core, the bandgap OTA, the start-up, the converter and the trim resistor. Each has its own short klayout.db script that reads its sizes from the block's schematic, and layout/kit.py holds the few steps that the scripts share (the kit's PCell library, the layer numbers, vias, tie rings and the row placer of the MOS blocks). `make gds` runs every script into build/gds/, which is never committed.

| Block | Script | Size | Area (signoff) |
|---|---|---|---|
| bandgap core | layout/bandgap_core.py | 170.2 by 138.4 um | 23,543 um2 |
| bandgap OTA | layout/bandgap_amplifier.py | 105.0 by 27.9 um | 2,928 um2 |
| start-up | layout/startup.py | 54.8 by 35.2 um | 1,926 um2 |
| converter | layout/converter.py | 129.9 by 55.1 um | 7,161 um2 |
| trim resistor | layout/trim_resistor.py | 71.1 by 110.0 um | 7,818 um2 |

The converter and the trim resistor take 14,979 um2 together, within the 20,000 um2 that the plan gives them, and the bandgap OTA and the start-up take 4,854 um2, within its 5,000 um2.

## Bandgap core

layout/bandgap_core.py places the cells of design/bandgap_core.spice and writes build/gds/bandgap_core.gds.

![bandgap core](../doc/bandgap_core_layout.png)

The resistor array fills the bottom in two long rows. Above it runs a bundle of Metal3 lines (VSS, VC, VA, VB, VREF and VDD) that joins the blocks, and above the lines the mirror and the npn array stand side by side. Every block has its own guard ring, and the lines are reached from below and above on Metal4 risers. The npn array is wider than it is tall and the resistor rows are long, so that both match the width of the mirror and the array together. A square 12 by 12 array would stand taller than the mirror by about 44 um and make the core about 26,000 um2, more than the 25,000 um2 it may take.

### Matching

The mirror is one row of eight upright PMOS fingers (sg13_lv_pmos from the kit's PCell), in the order dummy, M1, M2, M3, M3, M2, M1, dummy, so that all three devices share a centroid. The fingers stand with their long gates vertical, which keeps the row short. Gates are contacted along the right edge of each finger and joined on Metal2 as PG. The dummies have gate, source and drain on VDD, so LVS drops them. The row sits in an NWell with an N+ tie ring on VDD, inside a P+ ring on VSS.

The npn pair is a 9 by 16 array of the kit's npn13G2 cell from sg13g2_pr.gds (6.7 by 7.1 um), because the kit's npn PCell generators give GDS that the DRC deck refuses. The 16 Q1 units sit in rows 1, 3, 5 and 7 and columns 3, 6, 9 and 12 (counted from 0), which is symmetric about the array's centre in both directions, so Q1 and Q2 share a centroid. Every Q1 unit has Q2 units on all four sides, and the 128 Q2 units fill the rest. In each cell the collector and base bars are joined on Metal1 beside the emitter, and the pair goes to a Metal2 line of its row (VC above the emitters, VA below). The emitters go up to Metal3 columns that end on the guard ring. The cell's own P+ frame comes without contacts, so we contact it and join all frames and the guard ring in one Metal1 mesh on VSS. Every collector contact then has a real tie close by.

The 213 rhigh units of R1 to R4 (b=0) share one array of two rows with two dummies or more at each end of every row. The units are not grouped by string. They follow one sequence in which each string is spread evenly over the whole length (B C D B C B C D B C D A B C ..., where A, B, C and D are units of R1 to R4), folded into the rows back and forth. Each string's centroid then lies within one unit pitch of the array's centre (R1, with nine units, is the farthest at 0.9 pitch), so a linear gradient moves R1 to R4 nearly alike and their ratios hold. Neighbouring units overlap in their implant and salicide-block layers at a pitch of RES_W plus 0.3 um, since a small gap between those layers would break pSD.b, EXTB.b and Sal.b. Units are joined in series on Metal2 tracks, one per string above and below each row, and a string turns to the next row on Metal3 at the row's end. The dummies have both ends on the guard ring, so LVS drops them.

### Ports

The ports are labelled in the top cell, on their metal.

| Port | Layer | Where |
|---|---|---|
| VDD | Metal3 | top line of the bundle, under the mirror |
| VREF, VB, VA | Metal3 | lines of the bundle |
| VSS | Metal3 | bottom line of the bundle |
| PG | Metal2 | gate line across the mirror fingers |

VC, the node between R1 and Q2, is internal and runs on its own line without a label.

### Ties, latch-up and wide lines

Every block is framed by a 1 um tie ring with one row of contacts: P+ on VSS around the resistors, the npn array and the mirror, and N+ on VDD inside the mirror's NWell. Latch-up and the wide-line spacing are checked by the kit's KLayout DRC deck that signoff runs, so the project has no rule script of its own. The rules sit in these files under libs.tech/klayout/tech/drc/rule_decks, with their values from sg13g2_tech_default.json:

| Rule | File | Value |
|---|---|---|
| LU.b | feol/7_2_latchup.drc | N+ Activ outside an NWell within 20 um of a substrate tie |
| M1.e, M1.f | beol/5_16_metal1.drc | 0.22 um beside a line wider than 0.3 um over a run above 1 um, 0.6 um where both pass 10 um |
| Mn.e, Mn.f | beol/5_17_metaln.drc | Metal2 to Metal5, 0.24 um beside a line wider than 0.39 um over a run above 1 um, 0.6 um where both pass 10 um |
| TM2.bR | beol/5_25_topmetal2.drc | 5 um beside a line wider than 5 um over a run above 50 um (a recommended rule, which signoff turns on) |

Note that the deck's LU.b flags an N+ area only when no part of it comes within 20 um of P+ Activ in the substrate, and it counts P+ without contacts as a tie. Our ties are contacted rings, and every N+ area of the core lies wholly within 2.5 um of one. The core uses no TopMetal2.

### Sizes

The script reads the sizes and counts of the devices from design/bandgap_core.spice (the mirror PMOS lines, the npn lines and the `* units` lines, through design/units.py's parser), so the schematic is the one place for them and a change of its sizes needs no change here. LVS compares the MOS sizes, every device count and the resistors' W and L. It reduces a string of units in series to one device whose L is the sum of the units' lengths, so a unit drawn at another length fails it (one of eight R1 units drawn 10% short failed as L 187.79 against 190.16). The layout's own choices are constants at the top of the script:

| Constant | Now | Meaning |
|---|---|---|
| MIRROR_DUMMIES | 1 | dummies at each end of the mirror row |
| NPN_ROWS, NPN_COLUMNS | 9, 16 | the npn array, which must hold every npn of the schematic |
| Q1_ROWS, Q1_COLUMNS | 1 3 5 7, 3 6 9 12 | the Q1 cells, which must make the schematic's Q1 count and share the array's centre |
| RES_ROWS, RES_DUMMIES | 2, 2 | rows of the resistor array and dummies at each end of a row |

Read from the schematic now: mirror fingers of 4 by 24 um, two of each of M1, M2 and M3; Q1 16 units and Q2 128; the rhigh unit 1 by 20 um; R1 9, R2 79, R3 79 and R4 46 units. The script stops with a message when the mirror branches differ in fingers, when the units or fingers differ in size, when the npn array does not match the schematic's count, or when the Q1 cells do not match the Q1 count or the array's centre.

### Build and check

| Command | What it does |
|---|---|
| `make gds` | writes build/gds/bandgap_core.gds |
| `make png` | redraws doc/bandgap_core_layout.png with layout/plot_layout.py |
| `signoff extract signoff/bandgap_core.toml bandgap_core` | LVS and the extracted netlist in seconds, while drawing |
| `signoff run signoff/bandgap_core.toml --only drc,lvs` | the kit's DRC and LVS |
| `signoff run signoff/bandgap_core.toml` | also extraction and the drift row with the core extracted |

The 16 Q1 units share all their nets, so the extracted netlist cannot give them the schematic's names. A testbench that probes @q.xdut.xcore.xq1... finds nothing on the extracted core, and has to read the core current some other way.

The planted fault tests/faults/fault_core_rhigh_unit.patch stops the script's interleaving loop one unit early, which leaves one string a unit short. LVS must fail on the GDS it makes.

## Trim resistor

layout/trim_resistor.py places the cells of design/trim_resistor.spice with klayout.db and writes build/gds/trim_resistor.gds, which `make gds` builds beside the core's. At the sizes below the block is 71.1 by 110.0 um (7,818 um2 as signoff measures it).

![trim resistor](../doc/trim_resistor_layout.png)

The 79 rppd units stand in one row of 83 slots, which fills most of the block. The two capacitors lie over the row, between Metal5 and TopMetal1: the 45 by 45 um reservoir XCT at its lower left and the 26 by 26 um filter XCD at its upper right. Under the row runs a bundle of seven Metal3 lines (T16, T8, T4, T2, T1, VDRV and VSS, from the row down), and under the lines a strip holds the five switches and their drivers. X and VDD come out on short Metal3 lines above the row, X over its left end and VDD over its right end, so that no supply line runs beside X. The units reach the lines on Metal4 risers, the strip reaches them on Metal2, and each top plate comes down on a TopMetal1 strap to a Metal5 pad over its own line.

### Matching

The row holds the 47 units of the fixed string RF and the 31 of the segments in one sequence, with the driver supply's unit RD at its right end and two dummies at each end:

```
- - F A F F B F A F F C F A F F B F A F F D F A F F B F A F F C F A F F B F A F F E
    F A F B F F A F C F F A F B F F A F D F F A F B F F A F C F F A F B F F A F R - -
```

Here F is a unit of RF, A to E are units of RS16, RS8, RS4, RS2 and RS1, R is RD and a dash is a dummy. The sequence is built as in the core, with each string spread evenly over the whole length. The centroids of RS16 to RS2 then lie 0.01 unit pitch (9 nm) from that of RF, and RS1, a single unit, lies 0.51 pitch (0.41 um) from it. A linear gradient along the row moves every segment by the same fraction as the fixed string, so the trim steps keep their weight against RF. RD feeds the drivers and is not matched to anything, so it stands at the end beside the dummies.

The pitch is 0.8 um, and neighbours overlap in their implant and salicide-block layers as in the core. The units of each string are joined in series on alternate sides on a Metal2 track of its own, five tracks above the row and five below (RS1 and RD have one unit each and need none). A string enters its first unit on the side of its first net's line and leaves its last unit on a riser to its last net's line, wherever that lies, so a change of parity needs no other wiring. RF enters from X at the top and leaves at the bottom on T16, the segments run from line to line below the row, RS1 ends at the top on the ring (VSS), and RD runs from VDD at the top to VDRV below. The dummies have both ends on the ring, so LVS drops them.

The segments are spread over the whole row, so no switch can stand beside the units of its own segment. Each switch stands instead with its driver in one slice of the strip, bit 4 on the left to bit 0 on the right, and goes up on Metal2 to the two lines that its segment's ends reach, a few um below the row. The switches thus form the chain from T16 to VSS of the schematic. In a slice the switch stands over the output of its second inverter, the two driver NMOS form a row under it, and the two driver PMOS stand under their NMOS partners, gate under gate.

### Capacitors

Both bottom plates are on VSS. They are joined by a Metal5 bridge across the gap between them and taken down to the VSS line by a Metal5 tab. Over the row the grounded Metal5 plate lies between the resistor and the top plates (T16 and VDRV), so it screens the strings from the driver supply's edges on XCD's top plate. The straps are 1.64 um of TopMetal1 and leave each capacitor at a place where no riser of the row crosses the line below.

### Ports

The ports are labelled in the top cell, on their metal.

| Port | Layer | Where |
|---|---|---|
| X | Metal3 | short line above the row's left end, on RF's first unit |
| VDD | Metal3 | short line above the row's right end, on RD |
| VSS | Metal3 | bottom line of the bundle, over the strip |
| TRIM4 to TRIM0 | Metal2 | bottom edge of the strip, one a slice from the left |

LVS matches every net of the switches and drivers uniquely, so the extracted netlist keeps their schematic names in lower case: t16, t8, t4, t2, t1, vdrv, gate0 to gate4 and trim0_b to trim4_b. The drift testbench's nodesets on xdut.xtrim.* find them there. The nodes inside each string (RF_1 and so on) are reduced away by LVS and come out as net_ names.

### Ties and latch-up

The row sits in a P+ ring on VSS. The strip has a second P+ ring on VSS around everything, and inside it the PMOS row stands in an NWell with its own N+ ring on VDRV, because the driver PMOS have their bulk on VDRV in the schematic. Every N+ area of the strip lies within 3 um of a contacted P+ ring (LU.b), and every PMOS within 1 um of the N+ ring (LU.a). The shared ring step spaces its contacts from the middle of each side, so it grows every ring box to whole hundredths of a um, since a side of an odd number of 5 nm steps would put its contacts off the manufacturing grid.

### Sizes

The script reads the sizes, counts and nets from design/trim_resistor.spice (the `* units` lines through design/units.py's parser, the MOS lines and the capacitor lines), so a unit count changed in the schematic redraws the row. With RF at 46 units and RS8 at 16 the row grew by 7 slots and still passed DRC and LVS. The layout's own choices are constants at the top of the script:

| Constant | Now | Meaning |
|---|---|---|
| RES_DUMMIES | 2 | dummies at each end of the row |
| TOP_NETS | X, VDD | nets with a line above the row; every other string end and top plate goes to a line below it |
| TRACK_GAP, TRACK_PITCH | 0.9, 0.65 um | unit pad to the first string track, and track to track |
| LINE_WIDTH, LINE_PITCH | 0.5, 1.0 um | the Metal3 lines |
| PAIR_GAP, SLICE_GAP | 0.8, 1.0 um | between a slice's two inverters, and between slices |
| CAP_MARGIN | 1.0 um | ring's outer edge to a capacitor's Metal5 |

Read from the schematic now: the rppd unit 0.5 by 76 um; RF 47, RS16 16, RS8 8, RS4 4, RS2 2, RS1 1 and RD 1 units; switches 1/0.13 um; first inverters 0.15/1 um (NMOS) and 0.3/1 um (PMOS); second inverters 0.15/2 um and 0.45/2 um; XCT 45 by 45 um on T16 and XCD 26 by 26 um on VDRV. The slice pitch (7.65 um now) follows from the device sizes. The script stops with a message when the strings no longer run from X to VSS with one more from VDD to VDRV, when a segment has no switch across it or its switch is not driven by two inverters on VDRV, when the slices or the units differ in size, when a capacitor's bottom plate is not on VSS, when the capacitors no longer fit over the row, or when a port is left without its label.

### Build and check

| Command | What it does |
|---|---|
| `make gds` | writes build/gds/trim_resistor.gds with the other drawn blocks |
| `make png` | redraws doc/trim_resistor_layout.png with the other pictures |
| `signoff extract signoff/trim_resistor.toml trim_resistor` | LVS and the extracted netlist in seconds, while drawing |
| `signoff run signoff/trim_resistor.toml --only drc,lvs` | the kit's DRC and LVS |
| `signoff run signoff/trim_resistor.toml` | also extraction, the trimmed IREF with the trim resistor extracted at each corner, and the planted fault |

The planted fault tests/faults/fault_trim_layout.patch drops the drain of every switch to its segment's top line instead of its bottom line, so no switch can short its segment. LVS must fail on the GDS it makes.

## Converter

layout/converter.py places the devices of design/converter.spice with klayout.db and writes build/gds/converter.gds, which `make gds` builds with the other drawn blocks. At the sizes below the block is 129.9 by 55.1 um (7,161 um2 as signoff measures it), of which Cc and its contacts take the left 56 um.

![converter](../doc/converter_layout.png)

Cc stands on the left. Right of it a set of Metal3 columns runs the full height, one for each port and for each net that more than one row needs, and right of the columns lies a P+ ring on VSS that holds the transistors in five rows. The two NMOS rows are at the bottom, and the three PMOS rows above them share one NWell inside an N+ ring on VDD. From the bottom the rows are:

| Row | Devices |
|---|---|
| 1 | XKB, XNC |
| 2 | dummy, XN1, XN2, XN2, XN1, dummy, then XK1, XK2, XNB, XNT |
| 3 | XB1 to XB4 as one PCell, XBN1 to XBN4 as one PCell, XPB |
| 4 | dummy, XL1, XL2, XL2, XL1, dummy, then XEN, XCD |
| 5 | XPK, dummy, XP, XC, XC, XP, dummy, XCK |

Every finger stands with its gate upright, and its gate is contacted on poly carried 0.6 um past the top of the active. Sources and drains go down on Metal1 to Metal2 tracks under their row, and gates go up to Metal2 tracks over it, one track for each net. A track runs left to its net's Metal3 column, or to the N+ ring for VDD and to the P+ ring for VSS, or only between its own pins when the net stays on one track. The wiring is thus fixed by the rows and the schematic's nets, and a change of size in the schematic moves it along.

GATE, MIRROR and CASP take the tracks nearest their rows and the columns nearest the rings, with a free track or column between them and every other net. Their coupling to nets that stay put when VDD moves reaches IREF on a supply edge. CASP matters most, because XNC feeds it with only about 35 nA, so every fF off VDD makes it lag the edge. In a first drawing with the tracks in plain order, CASP had about 37 fF to VSS, CASN and BIAS, and with the converter extracted the IREF peak after a supply edge (iref_supply_step_peak, fast, 70 C) rose from 4.3% on the schematic to 6.9%. Now CASP has about 8 fF to those nets and the peak is 4.5%.

### Matching

The three matched pairs each stand in one row as ABBA with a dummy at each end. Each device is split into two equal fingers (XP and XC 16/8 um, XN1 and XN2 4/2 um, XL1 and XL2 4/4 um), and the second finger of each is turned round, so every device has one finger of each orientation and the row is mirror-symmetric. LVS adds the parallel fingers back to the schematic's width (the kit's LVS merges parallel MOS by adding W and drops ng). The dummies are the size of a finger and have gate, source and drain on the supply, so LVS drops them. XP and XC are drawn alike because IREF copies the pass current in their ratio, and the cascodes XPK and XCK stand at the two ends of their row.

The series stacks XB1 to XB4 and XBN1 to XBN4 are each one multi-finger PCell with only its two outer strips wired, so the strips between the gates are STACK1 to STACK3 and CSTACK1 to CSTACK3. The script checks that those nets reach nothing else.

### Capacitor

Cc is the kit's cmim PCell at 51.6 by 51.6 um, with X on the top plate (TopMetal1) and FOLD2 on the bottom plate (Metal5), as the schematic has them. The bottom plate is reached through a Metal5 tab low on the right, and the top plate through a TopMetal1 tab high on the right that comes down on a TopVia1 to a Metal5 island clear of the plate. Both go on Metal4 to their columns.

### Ports

The ports are labelled in the top cell, on their metal.

| Port | Layer | Where |
|---|---|---|
| VDD | Metal1 | N+ ring, top left corner |
| VSS | Metal1 | P+ ring, top left corner |
| EN, VREF, X, XS, PG, IREF, REL | Metal3 | top end of each column, at the block's top edge |

LVS matches every net of the converter uniquely, so the extracted netlist keeps the schematic's net names, the internal ones in lower case (gate, mirror, bias, tail, fold1, fold2, casn, casp, sp, sc, stack1 to stack3, cstack1 to cstack3). The drift testbench's nodesets on xdut.xconv.* find them. The devices come out as X0, X1 and so on, with the matched ones in fingers, so the converter loop testbench finds the devices whose operating points it reads by their nets, through benches/device_names.py, on the schematic and on the extracted netlist alike.

### Ties and latch-up

The P+ ring on VSS surrounds every row, and every N+ area of the NMOS rows lies wholly within 12 um of it (LU.b asks for some part within 20 um). The N+ ring on VDD surrounds the PMOS rows inside the NWell, and every PMOS lies wholly within 18 um of it. All PMOS bodies are on VDD and all NMOS bodies on VSS in the schematic, which the script checks.

### Sizes

The script reads every device of design/converter.spice, with its nets and sizes, so the schematic is the one place for them. The layout's own choices are constants at the top of the script:

| Constant | Now | Meaning |
|---|---|---|
| MATCHED_FINGERS | 2 | fingers of each device in a matched row |
| DUMMIES | 1 | dummies at each end of a matched row |
| GAP | 0.7 um | between devices in a row, which keeps their pSD 0.34 um apart |
| PITCH | 0.42 um | Metal2 tracks and Metal3 columns |
| MARGIN | 0.6 um | outermost devices and tracks to the rings |
| RING_GAP | 1.0 um | N+ ring to P+ ring |
| CAP_TAB | 2.0 um | how far the top plate's tab reaches right of the Metal5 plate |
| QUIET | GATE, MIRROR, CASP | nets kept a free track away from the rest |

Read from the schematic now: XP and XC 32/8 um, XN1 and XN2 8/2 um, XL1 and XL2 8/4 um, XB1 to XB4 2/4 um, XBN1 to XBN4 0.5/4 um, XNB and XNT 2/4 um, XK1 and XK2 4/1 um, XKB 0.5/32 um, XPK and XCK 8/1 um, XCD 2/1 um, XPB 0.5/16 um, XNC 0.5/8 um, XEN 0.15/4 um, and XCC 51.6 by 51.6 um. The script stops with a message when the schematic has a device that the rows do not place or the other way round, when a device has m other than 1, when the two devices of a matched row differ in kind or size or their fingers fall off the 10 nm grid, when a stack is not a chain of one size and one gate or its inner nets reach anything else, when a MOS body is not on the supply of its ring, or when the ports change.

### Build and check

| Command | What it does |
|---|---|
| `make gds` | writes build/gds/converter.gds with the other drawn blocks |
| `make png` | redraws doc/converter_layout.png with the other pictures |
| `signoff extract signoff/converter.toml converter` | LVS and the extracted netlist in seconds, while drawing |
| `signoff run signoff/converter.toml --only drc,lvs` | the kit's DRC and LVS |
| `signoff run signoff/converter.toml` | also extraction, the loop's phase margin with the converter extracted at each corner and at both supply and temperature ends, and the planted fault |

The planted fault tests/faults/fault_converter_layout.patch repeats the second device in the second half of the ABBA pattern, so each matched row is drawn as A B B B. LVS must fail on the GDS it makes.

## Bandgap OTA

layout/bandgap_amplifier.py places the devices of design/bandgap_amplifier.spice with klayout.db and writes build/gds/bandgap_amplifier.gds, which `make gds` builds with the other drawn blocks. At the sizes below the block is 105.0 by 27.9 um (2,928 um2 as signoff measures it).

![bandgap OTA](../doc/bandgap_amplifier_layout.png)

The block is built on the same row placer as the converter and has two bands inside a P+ ring on VSS. The input pair fills the lower band on its own. In the upper band the tail mirror stands on the left, and to its right an NWell with its own N+ ring on VDD holds XM4 and the load mirror. The balance capacitor lies over the input pair, and the Metal3 columns for the ports and the shared nets run over the left side of the P+ ring. From the bottom the rows are:

| Row | Devices |
|---|---|
| 1 | dummy, XM7, XM8, XM8, XM7 (one PCell on a shared source), dummy |
| 2, left of the NWell | dummy, XM5, XM6, dummy |
| 2, in the NWell | XM4 |
| 3, in the NWell | dummy, XM9, XM10, dummy |

Every device is 12 to 30 um long, so the block is long and flat, and the four 24 um gates of the pair set its width. The tail mirror, XM4 and the load mirror in one row would be about 10 um wider than the pair, so the tail mirror stands beside the NWell and XM4 gets a short row of its own. The capacitor reaches about 6 um above the pair, into the NWell, and XM4 takes the row under its top edge so that the load mirror stands above the plates. Only Metal2 tracks and the bottom of the N+ ring lie under the capacitor there.

The first drawing had the tail mirror in a band of its own under the pair and the NWell ring across the whole width. It was 111.7 by 32.1 um (3,585 um2).

### Matching

The offset of the pair reaches VREF about six times, so the pair gets the most care. XM7 and XM8 are each split into two fingers of 12/24 um and drawn as one four-gate PCell in the order XM7, XM8, XM8, XM7. The strips run LOAD, TAIL, PG, TAIL, LOAD, so each finger shares its drain with the other finger of its own device and its source with a finger of the other device. Both devices have a finger of each orientation and the same centroid. The script does not take that on trust. Once the rows are placed it takes each device's centroid from its placed gates (weighted by gate area) and stops with a message when the two differ by more than 1 nm or have different finger counts, so an odd PAIR_FINGERS or a broken pattern never reaches the GDS.

The load mirror XM9 and XM10 and the tail mirror XM5 and XM6 each stand side by side, turned against each other, so every pair is mirror-symmetric. XM4 copies PG into the tail and matches nothing.

Each matched group has a dummy at both ends. A dummy of a finger's full size would make the block about 40% wider, because every finger here is so long. The dummies keep the finger's width and the 0.7 um gap of the row, which is what the outer fingers see, but are only DUMMY_L long. Their gate, source and drain are on the supply, so LVS drops them.

### Capacitor

XCA is the kit's cmim PCell at 20 by 20 um, with VA on the top plate (TopMetal1) and VSS on the bottom plate (Metal5). It lies over the pair row, centred on the TAIL strip between the second XM8 finger and the second XM7 finger, with its Metal5 starting on the bottom side of the P+ ring. A metal plate over a gate can shift its threshold, so the plates cover the same 10 um of each of those two fingers (of 24 um), on the source side of both. The script stops when the capacitor is wider than two pair fingers, since it would then cover more of one device than of the other, and when its plates would lie over a gate of any device but the pair's. The bottom plate is reached through a Metal5 tab low on the right, which goes on Metal4 to the left side of the P+ ring and down to its corner. The top plate comes down from a TopMetal1 tab high on the right to a Metal5 island and goes on Metal4 to the VA column. Metal4 and Metal5 carry nothing else, so the capacitor sees only its own nets below it.

### Ports

The ports are labelled in the top cell, on their metal.

| Port | Layer | Where |
|---|---|---|
| VDD | Metal1 | N+ ring, top left corner |
| VSS | Metal1 | P+ ring, top left corner |
| VB, VA, PG | Metal3 | top end of each column, over the top left corner of the P+ ring |

LVS matches every net uniquely, so the extracted netlist keeps the internal names in lower case (bias, tail and load), and the drift testbench's nodesets on xdut.xamp.* find them. The devices come out as X0, X1 and so on, the pair as four 12 um fingers.

### Ties and latch-up

The pair lies 2.2 um above the bottom side of the P+ ring and the tail mirror 0.6 um from its left side (LU.b asks for some part of every N+ area within 20 um of a tie). The NWell ends 0.5 um from the tail mirror's active, where NW.d asks for 0.31 um, and every PMOS lies within 1.2 um of the N+ ring. All PMOS bodies are on VDD and all NMOS bodies on VSS in the schematic, which the script checks.

XM4's VDD strip goes straight down to the N+ ring on Metal1, so its row needs no VDD track. The pair's dummies could be tied to the P+ ring in the same way, but they keep their VSS track, because that track runs beside LOAD. Without it LOAD had 8 fF to VSS instead of 29 fF, and at the fast corner the power-up of the loop testbench no longer reached an operating point.

### Sizes

The script reads every device of design/bandgap_amplifier.spice, with its nets and sizes, so the schematic is the one place for them. The layout's own choices are constants at the top of the script, and the row placer's spacings are those of the converter:

| Constant | Now | Meaning |
|---|---|---|
| PAIR_FINGERS | 2 | fingers of each pair device, which must be even for the pattern to keep its centroid |
| DUMMIES | 1 | dummies at each end of a matched group |
| DUMMY_L | 0.5 um | length of every dummy, at the width of its group's fingers |
| STRAPS | VDD | supplies whose strips in the first row of their ring go straight down to it |

Read from the schematic now: XM7 and XM8 24/24 um (fingers of 12/24 um), XM9 and XM10 1.5/30 um, XM5 and XM6 3/12 um, XM4 1/12 um, and XCA 20 by 20 um. The script stops with a message when the schematic has a device that the rows do not place or the other way round, when a device has m other than 1, when two matched devices differ in kind or size, when the pair devices do not share a source, when fingers fall off the 10 nm grid, when the pair loses its common centroid, when the capacitor would cover the pair unevenly or cover another device, when a MOS body is not on the supply of its ring, or when the ports change.

### Row placer options

The row placer in layout/kit.py has these options for this block. The converter and the start-up use none of them, and their GDS is unchanged.

| Option | What it does |
|---|---|
| dummy_l of fingers() | the finger group's dummies at a length of their own |
| over, a function | the capacitors over the rows, centred where the script says once the rows are placed, from the bottom side of the P+ ring |
| beside | NMOS rows left of the NWell, from the well's floor up. The N+ ring goes round the PMOS rows only, and the P+ ring follows the NMOS rows. |
| straps | supplies whose strips in the first row of their ring go straight down to it on Metal1 instead of taking a track |
| share | a net on the top gate track of one row that also runs below the next row in the same ring takes one track for both |
| columns="ring" | the Metal3 columns over the left side of the P+ ring and the dummies beside it |

The tracks of the rows beside the NWell take the lowest levels that keep a pitch from every track of another net in the band, because the PMOS tracks run across them to the columns. For every block the placer stops when two Metal2 tracks of different nets come within a pitch of each other, and with columns="ring" when a column would lie over a device. It also keeps a list of every unit as placed, with its active and gates, and the outline of each capacitor, for checks like the centroid and cover ones.

### Build and check

| Command | What it does |
|---|---|
| `make gds` | writes build/gds/bandgap_amplifier.gds with the other drawn blocks |
| `make png` | redraws doc/bandgap_amplifier_layout.png with the other pictures, 2,200 pixels wide |
| `signoff extract signoff/bandgap_amplifier.toml bandgap_amplifier` | LVS and the extracted netlist in seconds, while drawing |
| `signoff run signoff/bandgap_amplifier.toml --only drc,lvs` | the kit's DRC and LVS |
| `signoff run signoff/bandgap_amplifier.toml` | also extraction, the bandgap loop's phase margin with the OTA extracted at each corner, and the planted fault |

In the clean-clone CI run of commit d9cd565, with the OTA extracted, the loop kept 64.0 degrees of phase margin at typical, 60.4 at slow and 65.5 at fast (at least 45 is required), with 328 fF of wiring in the block.

The planted fault tests/faults/fault_bandgap_amplifier_layout.patch starts the pair's strip chain on the source instead of the first finger's drain. The first XM7 finger then has its drain and source on TAIL, and XM7 keeps half its width. The gates do not move, so the centroid check passes and the GDS is written. LVS must fail on it.

## Start-up

layout/startup.py places the devices of design/startup.spice with klayout.db and writes build/gds/startup.gds, which `make gds` builds with the other drawn blocks. At the sizes below the block is 54.8 by 35.2 um (1,926 um2 as signoff measures it), and the 40 um detector pull-up sets its width.

![start-up](../doc/startup_layout.png)

The start-up is drawn on the converter's row placer (MosBlock in layout/kit.py). The transistors stand in four rows inside a P+ ring on VSS, with the Metal3 columns of the ports and of the nets that more than one row needs on the left. The two NMOS rows are at the bottom, the PMOS on VDD above them in an NWell with an N+ ring on VDD, and the detector pull-up XM11 stands alone at the top in a second NWell. From the bottom the rows are:

| Row | Devices |
|---|---|
| 1 | XM20, then XM19 and XM18 as one PCell |
| 2 | XM12, XM14, XM13, XR2, XR3, XEI, XEI2 |
| 3 | XR1, then XM16 and XM17 as one PCell, XM15, XSW, XEP, XEP2 |
| 4 | XM11, in its own well on ENV |

Every gate stands upright and is contacted on poly above its active, sources and drains go down to Metal2 tracks under their row and gates go up to tracks over it, as in the converter. XEI is only 0.13 um long, too short for its gate to enclose a contact, so the placer gives every gate under 0.3 um a 0.3 um poly pad at the contact.

PG takes the track nearest its rows and the column nearest the rings, with a free track and column between it and the rest. In the first drawing PG had 18 fF to REL and 14 fF to KICK, where their tracks under the PMOS row and their columns ran side by side. REL lags VDD on a supply edge, and that coupling carries the lag into the core's gate, which is why XR1 is kept small. PG now has under 1 fF to REL and about 17 fF in all, of which 7 fF goes to VDD.

### Stacks and the kick mirror

XM18 and XM19 form the diode side of the 1:8 kick mirror, and DIODE between them reaches no other device, so they are drawn as one PCell of two 4 by 4 um fingers side by side with DIODE as the unwired strip between the gates. XM16 and XM17 are one PCell in the same way, with HOLD inside. XM13 and XM14 cannot be stacked like this, because the keeper XM15 also reaches KICK between them. They stand as two single devices next to each other and KICK runs on a track. No other matching is needed in this block.

### Detector well

XM11 has its source and body on ENV, the supply that XSW switches, so it needs an NWell apart from the one on VDD. Its well has its own N+ ring, which is tied to ENV where the ENV track of XM11's source crosses the ring's left side. The well stands 2.0 um above the VDD well (NW.b1 asks for 1.8 um of PWell between NWells on different nets). The placer accepts a PMOS body other than VDD only for the nets that the script lists in WELLS, and it stops if such a well gets no tie or a VDD track leaves the VDD ring.

### Capacitor

XCR is the kit's cmim PCell at 22 by 22 um, with REL on the top plate (TopMetal1) and VSS on the bottom plate (Metal5). It lies over the right half of the three lower rows, with its top plate's tab at the P+ ring's right edge, since its plates lie above every layer that the rows use. The bottom plate goes on Metal4 under the plate to the P+ ring's left side and down to the ring's lower left corner, and the top plate goes on Metal4 to the REL column. These two lines are the only Metal4 in the block, and no other net uses Metal4 or Metal5 under the capacitor.

### Ports

The ports are labelled in the top cell, on their metal.

| Port | Layer | Where |
|---|---|---|
| VDD | Metal1 | N+ ring of the VDD well, top left corner |
| VSS | Metal1 | P+ ring, top left corner |
| EN, VREF, PG, REL | Metal3 | top end of each column, at the block's top edge |

LVS matches every net uniquely, so the extracted netlist keeps the schematic's net names, the internal ones in lower case (enb, eni, env, detect, mirror, diode, kick, hold).

### Ties and latch-up

The P+ ring on VSS surrounds every row, and every N+ area of the NMOS rows lies wholly within 12 um of it (LU.b). Every PMOS lies within 5 um of the N+ ring of its own well (LU.a). All NMOS bodies are on VSS and all PMOS bodies on VDD except that of XM11, which the script checks.

### Sizes

The script reads every device of design/startup.spice, with its nets and sizes, so the schematic is the one place for them. The layout's own choices are constants at the top of the script, and the placer's spacings are those of the converter:

| Constant | Now | Meaning |
|---|---|---|
| QUIET | PG | nets kept a free track and column away from the rest |
| WELLS | ENV | PMOS body nets that get an NWell of their own |
| WELL_GAP | 2.0 um | between NWells on different nets (in layout/kit.py) |

Read from the schematic now: XM11 0.15/40 um, XM12 0.15/20 um, XM20 0.15/32 um, XM18 and XM19 4/4 um, XM13, XM14, XM16 and XM17 0.5/4 um, XR1 0.25/16 um, XR2, XR3 and XSW 0.5/1 um, XM15, XEP, XEP2 and XEI2 0.15/1 um, XEI 0.15/0.13 um, and XCR 22 by 22 um. The script stops with a message in the same cases as the converter's, and also when a row mixes bodies, when the PMOS rows of one well are not together or those on VDD are not the lowest, or when a stack's inner net reaches a third device or a port.

### Build and check

| Command | What it does |
|---|---|
| `make gds` | writes build/gds/startup.gds with the other drawn blocks |
| `make png` | redraws doc/startup_layout.png with the other pictures |
| `signoff extract signoff/startup.toml startup` | LVS and the extracted netlist in seconds, while drawing |
| `signoff run signoff/startup.toml --only drc,lvs` | the kit's DRC and LVS |
| `signoff run signoff/startup.toml` | also extraction, the power-up settling with the start-up extracted at each corner, and the planted fault |

In the clean-clone CI run of commit d9cd565, with the start-up extracted, VREF settled within 1% in 38.9 us at typical, 65.5 us at slow and 28.0 us at fast (startup_extracted asks for at most 500 us), with 287 fF of wiring in the block.

The planted fault tests/faults/fault_startup_layout.patch sets the gap between the two wells to zero, so the NWells touch and merge and ENV is shorted to VDD through them. LVS must fail on the GDS it makes.

