# Design failures

Each entry is a failure met while the first cut was brought up at typical and checked at the slow and fast corners, with its cause and the fix now in the design or the testbench.

## Bandgap

**OTA offset of 3 mV.** The OTA load PMOS (w=1u l=2u) sat 85 mV away from PG, which gave a systematic offset that moved VREF by about 16 mV. The loads are now w=1u l=10u, at the current density of the core mirror, and the offset is about 0.3 mV.

**Cycling after EN went high.** The bandgap loop had 43 degrees of margin at a crossover near 1.2 MHz, and after the start-up kick it cycled between overdrive and collapse. A 1 pF cap_cmim from PG to VDD sets the dominant pole (74 degrees at typical), and it settles in about 8 us.

**Start-up leakage of 1.7 nA out of PG at fast, 70 C.** DETECT sits about 30 mV above VSS there, and the two stacked kick NMOS still leaked. Longer or narrower devices barely helped, because narrow lv NMOS have a lower threshold. A minimum keeper PMOS now lifts the node between the two kick devices to VDD in operation, which reverses the upper device, and the net current into PG is 8 pA.

**34 kOhm resistor unit over budget.** At the counts that gave zero slope, the branch current was 0.507 uA and the bandgap drew 1.915 uA. The unit is now 35.3 kOhm (w=0.5u l=10.8u) with the same ratios, which gives 0.483 uA a branch.

**Operating point on a wrong solution.** After gmin stepping a `.op` of the bandgap alone landed with KICK above VDD and the branch current 6% high. The testbenches give the main nets a `.nodeset` and every DC or AC figure is printed beside the Q1 collector current.

## Converter and trim

**Trim switches leaking at longer L.** lv NMOS switches with L of 0.5 to 1 um leaked 6 to 17 nA at ff, 70 C, because VT falls as L grows. The switches use L=0.13u (VT near 0.38 V), which leaks 314 pA.

**Wide single finger changed model bin.** A single-finger PMOS of W of 24 um or more falls into another bin with VT 60 mV higher. The pass and copy devices use ng=2.

**Trim-step spike of 226% within 1 ns.** Minimum-L switch drivers drew a crowbar current of 384 uA through the 10 Ohm supply, and the copy drain capacitance coupled that step into IREF. The drivers are now weak long-L inverters with a small first stage.

**Trim-step spike of 5.7% within 0.1 ns.** With the weak drivers, the 1 ns pin edges still pushed about 10 uA of displacement current through the driver PMOS gates into VDD. The 100 uV bump on the 10 Ohm supply reached IREF through the copy drain capacitance (about 11 fF) as a 9.7 nA spike, while the copy's channel current moved by less than 0.1 nA. The drivers now run from VDRV, a local supply behind one rppd unit and 1 pF of cap_cmim, and the peak after the step is the 1.7 to 2.0% of the step itself.

**Testbench sink too low.** A sink with its gate on the pin sat at 0.2 V because long-L lv NMOS have a low VT. The bench sink is a low-voltage cascode mirror (input at 0.3 to 0.4 V) with its own cascode bias.

## Simulation

**Operating point at 0 or 70 C fell back to a transient solution.** From a cold start at 70 C, gmin and source stepping failed on the resistor strings and ngspice fell back to a transient operating point that took minutes. The DC and AC testbenches give PG, VREF, VA, VB and X a `.nodeset`, and the operating point then converges in under a second.

**Trim search with alterparam and reset.** Re-parsing the netlist for each trim word led to singular matrices and the same slow fallback. The search alters the trim sources in place instead.

**Power-up at slow stopped with 'timestep too small'.** At ss, 1.14 V, 0 C the Q2 devices stalled at 7.3 us into the ramp, while they were still nearly off. A maximum step of 1 us in the power-up transient avoids it.
