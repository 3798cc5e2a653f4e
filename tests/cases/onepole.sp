one-pole amplifier, 80 dB DC gain with its pole at 100 Hz
.param twopi=6.283185307179586
V1 in 0 dc 0 ac 1
E1 gain 0 in 0 10000
R1 gain out 1k
C1 out 0 {1/(twopi*1k*100)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 100meg
let h = v(out)/v(in)
wrdata onepole_ac.dat h
.endc
.end
