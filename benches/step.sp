* rrbuf follower large steps and 0.3 V steps near each rail
.include spice/rrbuf.spice

* 1 TOhm from every node to ground lets Newton find the operating point of the
* extracted core at ss_cold without ngspice's transient fallback
.options rshunt=1e12

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
.param lp=0
Vlp lpsrc 0 {lp*vdd}
Rlp lpsrc lp 1k

* edges at 2, 12, 22, 27, 32, 37 and 42 us, 10 ns each
Vin insrc 0 pwl(0 0.2 2u 0.2 2.01u {vdd-0.2} 12u {vdd-0.2} 12.01u 0.2
+ 22u 0.2 22.01u 0.5 27u 0.5 27.01u 0.2 32u 0.2 32.01u {vdd-0.2}
+ 37u {vdd-0.2} 37.01u {vdd-0.5} 42u {vdd-0.5} 42.01u {vdd-0.2})
Rinp insrc inp 1k

Xdut inp out out pd lp ib vdd 0 rrbuf
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
tran 5n 47u
wrdata step.txt v(inp) v(out) v(xdut.dn2) v(xdut.dp2) v(xdut.vgp) v(xdut.vgn) v(vdd)
.endc
.end
