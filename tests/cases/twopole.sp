two-pole loop gain, A0 = 1000 with poles at 1 kHz and 1 MHz
.param twopi=6.283185307179586
V1 in 0 dc 0 ac 1
E1 gain 0 in 0 1000
R1 gain first 1k
C1 first 0 {1/(twopi*1k*1k)}
E2 buffer 0 first 0 1
R2 buffer out 1k
C2 out 0 {1/(twopi*1k*1meg)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1 1g
let t = v(out)/v(in)
wrdata twopole_ac.dat t
.endc
.end
