* Two-pole loop of ideal transconductors, broken by a double-injection probe
.param gm1=1m gm2=1m
Rin a 0 100k
G1 m 0 a 0 {gm1}
Rm m 0 100k
Cm m 0 1n
G2 0 b m 0 {gm2}
Rb b 0 10k
Cb b 0 10p

* probe, forward side a
Vprobe a b dc 0 ac 1
Iprobe 0 a dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 50 10 1g
wrdata loop_case_v.txt v(a) v(b)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10 1g
wrdata loop_case_i.txt i(vprobe)
.endc
.end
