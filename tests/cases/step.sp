first-order step response, tau = 1 us, rising 0 to 1 V at 1 us and falling to 0.25 V at 15 us
V1 in 0 pwl(0 0 1u 0 1.001u 1 15u 1 15.001u 0.25)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 30u 0 2n
wrdata step_tran.dat v(out) v(in)
.endc
.end
