# Layout

Only the bandgap core is to be drawn, by layout/bandgap_core.py with klayout.db. Nothing is drawn yet, and every item below stands in signoff/pending until it lands.

The npn pair is a 3 by 3 common-centroid array of the kit's npn13G2 cell from sg13g2_pr.gds, with Q1 in the middle and the eight Q2 devices around it. M1 to M3 are interdigitated with dummies, and the rhigh units share one array with dummies at both ends. Guard rings tie the substrate around each group.

The core gets its own configuration of kind analog (the kit's DRC, LVS and extraction), and the main configuration then simulates its extracted netlist in every testbench.

## Own rule check

Two of the kit's rules are also measured by a script of our own on the finished layout, because a deck that omits or only partly codes a rule reports no error. A guard ring cut for routing, or a wide line routed too close to its neighbour, would then ship unseen. The script fails on any violation of:

| Rule | What is measured |
|---|---|
| LU.b | every part of an N+ area outside an NWell lies within 20 um of a substrate tie |
| wide-line space, Metal1 | 0.22 um beside a line wider than 0.3 um over a parallel run above 1 um |
| wide-line space, Metal2 to Metal5 | 0.24 um beside a line wider than 0.39 um over a run above 1 um |
| wide-line space, Metal1 to Metal5 | 0.6 um where both width and run pass 10 um |
| wide-line space, TopMetal2 | 5 um beside a line wider than 5 um over a run above 50 um |

It comes with the layout and is tested on one small violating shape per rule (for example an N+ area 25 um from the nearest tie, and a 0.35 um Metal1 line running 2 um at 0.20 um from its neighbour), and it runs in CI.
