* rrbuf supply current at mid-supply, then in power-down
.include spice/rrbuf.spice

* 1 TOhm from every node to ground lets Newton find the operating point of the
* extracted core at ss_cold without ngspice's transient fallback
.options rshunt=1e12

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 pwl(0 0 50u 0 50.01u {vdd})
Rpd pdsrc pd 1k
Vin insrc 0 {vdd/2}
Rinp insrc inp 1k

Xdut inp out out pd ib vdd 0 rrbuf
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
tran 20n 100u
let idd = -i(vdd)
wrdata supply.txt idd v(ib) v(out) v(xdut.vgp) v(xdut.vgn) v(vdd)
.endc
.end
