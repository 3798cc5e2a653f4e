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

* The input follows LEVEL in one DC sweep: mid-supply at 0, 0.3 V (N pair off) at 1
* and VDD - 0.3 V (P pair off) at 2. Every point starts from the one before, at most
* 0.3 V away, where a second sweep would start its level from a fresh operating point.
Vlevel level 0 0
Bin insrc 0 v = pwl(v(level), 0, {vdd/2}, 1, 0.3, 2, {vdd-0.3})
Rinp insrc inp 1k

Xdut inp out out pd lp ib vdd 0 rrbuf
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
dc vlevel 0 2 0.1
let error = v(out) - v(inp)
wrdata offset.txt error
.endc
.end
