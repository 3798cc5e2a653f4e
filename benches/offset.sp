* rrbuf follower offset at mid-supply, with the P pair alone and with the N pair alone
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

* mid-supply until 20 us, then 0.3 V (N pair off), then VDD - 0.3 V (P pair off)
Vin insrc 0 pwl(0 {vdd/2} 20u {vdd/2} 20.1u 0.3 30u 0.3 30.1u {vdd-0.3})
Rinp insrc inp 1k

Xdut inp out out pd lp ib vdd 0 rrbuf
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
tran 20n 40u
let error = v(out) - v(inp)
wrdata offset.txt error
.endc
.end
