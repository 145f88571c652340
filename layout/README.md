# Layout

Only the bandgap core is drawn. layout/bandgap_core.py places the cells of design/bandgap_core.spice with klayout.db and writes build/gds/bandgap_core.gds, which `make gds` builds and which is never committed. At the sizes below the core is 170.2 by 138.4 um (23,543 um2 as signoff measures it).

![bandgap core](../doc/bandgap_core_layout.png)

The resistor array fills the bottom in two long rows. Above it runs a bundle of Metal3 lines (VSS, VC, VA, VB, VREF and VDD) that joins the blocks, and above the lines the mirror and the npn array stand side by side. Every block has its own guard ring, and the lines are reached from below and above on Metal4 risers. The npn array is wider than it is tall and the resistor rows are long, so that both match the width of the mirror and the array together. A square 12 by 12 array would stand taller than the mirror by about 44 um and make the core about 26,000 um2, more than the 25,000 um2 it may take.

## Matching

The mirror is one row of eight upright PMOS fingers (sg13_lv_pmos from the kit's PCell), in the order dummy, M1, M2, M3, M3, M2, M1, dummy, so that all three devices share a centroid. The fingers stand with their long gates vertical, which keeps the row short. Gates are contacted along the right edge of each finger and joined on Metal2 as PG. The dummies have gate, source and drain on VDD, so LVS drops them. The row sits in an NWell with an N+ tie ring on VDD, inside a P+ ring on VSS.

The npn pair is a 9 by 16 array of the kit's npn13G2 cell from sg13g2_pr.gds (6.7 by 7.1 um), because the kit's npn PCell generators give GDS that the DRC deck refuses. The 16 Q1 units sit in rows 1, 3, 5 and 7 and columns 3, 6, 9 and 12 (counted from 0), which is symmetric about the array's centre in both directions, so Q1 and Q2 share a centroid. Every Q1 unit has Q2 units on all four sides, and the 128 Q2 units fill the rest. In each cell the collector and base bars are joined on Metal1 beside the emitter, and the pair goes to a Metal2 line of its row (VC above the emitters, VA below). The emitters go up to Metal3 columns that end on the guard ring. The cell's own P+ frame comes without contacts, so we contact it and join all frames and the guard ring in one Metal1 mesh on VSS. Every collector contact then has a real tie close by.

The 213 rhigh units of R1 to R4 (b=0) share one array of two rows with two dummies or more at each end of every row. The units are not grouped by string. They follow one sequence in which each string is spread evenly over the whole length (B C D B C B C D B C D A B C ..., where A, B, C and D are units of R1 to R4), folded into the rows back and forth. Each string's centroid then lies within one unit pitch of the array's centre (R1, with nine units, is the farthest at 0.9 pitch), so a linear gradient moves R1 to R4 nearly alike and their ratios hold. Neighbouring units overlap in their implant and salicide-block layers at a pitch of RES_W plus 0.3 um, since a small gap between those layers would break pSD.b, EXTB.b and Sal.b. Units are joined in series on Metal2 tracks, one per string above and below each row, and a string turns to the next row on Metal3 at the row's end. The dummies have both ends on the guard ring, so LVS drops them.

## Ports

The ports are labelled in the top cell, on their metal.

| Port | Layer | Where |
|---|---|---|
| VDD | Metal3 | top line of the bundle, under the mirror |
| VREF, VB, VA | Metal3 | lines of the bundle |
| VSS | Metal3 | bottom line of the bundle |
| PG | Metal2 | gate line across the mirror fingers |

VC, the node between R1 and Q2, is internal and runs on its own line without a label.

## Ties, latch-up and wide lines

Every block is framed by a 1 um tie ring with one row of contacts: P+ on VSS around the resistors, the npn array and the mirror, and N+ on VDD inside the mirror's NWell. Latch-up and the wide-line spacing are checked by the kit's KLayout DRC deck that signoff runs, so the project has no rule script of its own. The rules sit in these files under libs.tech/klayout/tech/drc/rule_decks, with their values from sg13g2_tech_default.json:

| Rule | File | Value |
|---|---|---|
| LU.b | feol/7_2_latchup.drc | N+ Activ outside an NWell within 20 um of a substrate tie |
| M1.e, M1.f | beol/5_16_metal1.drc | 0.22 um beside a line wider than 0.3 um over a run above 1 um, 0.6 um where both pass 10 um |
| Mn.e, Mn.f | beol/5_17_metaln.drc | Metal2 to Metal5, 0.24 um beside a line wider than 0.39 um over a run above 1 um, 0.6 um where both pass 10 um |
| TM2.bR | beol/5_25_topmetal2.drc | 5 um beside a line wider than 5 um over a run above 50 um (a recommended rule, which signoff turns on) |

Note that the deck's LU.b flags an N+ area only when no part of it comes within 20 um of P+ Activ in the substrate, and it counts P+ without contacts as a tie. Our ties are contacted rings, and every N+ area of the core lies wholly within 2.5 um of one. The core uses no TopMetal2.

## Sizes

The script reads the sizes and counts of the devices from design/bandgap_core.spice (the mirror PMOS lines, the npn lines and the `* units` lines, through design/units.py's parser), so the schematic is the one place for them and a change of its sizes needs no change here. LVS compares the MOS sizes, every device count and the resistors' W and L. It reduces a string of units in series to one device whose L is the sum of the units' lengths, so a unit drawn at another length fails it (one of eight R1 units drawn 10% short failed as L 187.79 against 190.16). The layout's own choices are constants at the top of the script:

| Constant | Now | Meaning |
|---|---|---|
| MIRROR_DUMMIES | 1 | dummies at each end of the mirror row |
| NPN_ROWS, NPN_COLUMNS | 9, 16 | the npn array, which must hold every npn of the schematic |
| Q1_ROWS, Q1_COLUMNS | 1 3 5 7, 3 6 9 12 | the Q1 cells, which must make the schematic's Q1 count and share the array's centre |
| RES_ROWS, RES_DUMMIES | 2, 2 | rows of the resistor array and dummies at each end of a row |

Read from the schematic now: mirror fingers of 4 by 24 um, two of each of M1, M2 and M3; Q1 16 units and Q2 128; the rhigh unit 1 by 20 um; R1 9, R2 79, R3 79 and R4 46 units. The script stops with a message when the mirror branches differ in fingers, when the units or fingers differ in size, when the npn array does not match the schematic's count, or when the Q1 cells do not match the Q1 count or the array's centre.

## Build and check

| Command | What it does |
|---|---|
| `make gds` | writes build/gds/bandgap_core.gds |
| `make png` | redraws doc/bandgap_core_layout.png with layout/plot_layout.py |
| `signoff extract signoff/bandgap_core.toml bandgap_core` | LVS and the extracted netlist in seconds, while drawing |
| `signoff run signoff/bandgap_core.toml --only drc,lvs` | the kit's DRC and LVS |
| `signoff run signoff/bandgap_core.toml` | also extraction and the drift row with the core extracted |

The 16 Q1 units share all their nets, so the extracted netlist cannot give them the schematic's names. A testbench that probes @q.xdut.xcore.xq1... finds nothing on the extracted core, and has to read the core current some other way.

The planted fault tests/faults/fault_core_rhigh_unit.patch stops the script's interleaving loop one unit early, which leaves one string a unit short. LVS must fail on the GDS it makes.
