* rrbuf follower offset at mid-supply from a settled transient
.include spice/rrbuf.spice

* 1 TOhm from every node to ground lets Newton find the operating point of the
* extracted core at ss_cold without ngspice's transient fallback
.options rshunt=1e12

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vin insrc 0 {vdd/2}
Rinp insrc inp 1k

Xdut inp out out pd ib vdd 0 rrbuf
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
tran 20n 20u
let error = v(out) - v(inp)
wrdata offset.txt error
.endc
.end
