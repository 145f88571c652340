* Step pacing for the transient testbenches
* From T_ON to T_OFF two capacitors follow a sine and a cosine, and the transient's
* truncation-error control then holds every step to at most 0.24 us (0.22 us on average,
* on an RC with the configurations' Gear and reltol 1e-4). Outside that window they hold
* still, and the steps may grow to the run's own maximum. Unlike a breakpoint every
* 0.5 us (after which ngspice starts again from a tenth of the step, about 0.1 us on
* average), this limits the steps without cutting them.
.subckt pacing VSS t_on=0 t_off=100u
* 2.7e6 rad/s sets the step: 0.24 us at most with this amplitude and these tolerances
* 0.1 V on 1 V keeps the charge away from zero, where the error tolerance would shrink
* Sine and cosine together keep the limit about even over a cycle.
Bpa SIN VSS V = 1 + 0.1 * (time >= {t_on}) * (time < {t_off}) * sin(2.7e6 * time)
Bpb COS VSS V = 1 + 0.1 * (time >= {t_on}) * (time < {t_off}) * cos(2.7e6 * time)
* 1 nF: the charge (about 1 nC) sets the tolerance through reltol, far above chgtol
Cpa SIN VSS 1n
Cpb COS VSS 1n
.ends pacing
