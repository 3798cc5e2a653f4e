* rrbuf follower: systematic input offset over the follower's input range
.include spice/rrbuf.spice

.csparam vsup={vdd}
.options rshunt=1e12

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
.param lp=0
Vlp lpsrc 0 {lp*vdd}
Rlp lpsrc lp 1k

Vin insrc 0 dc 0
Rinp insrc inp 1k

Xdut inp out out pd lp ib vdd 0 rrbuf
.include benches/load.inc

* 0.15 V from each rail, as the loopgain bench, on the openloop bench's 50 mV grid
.control
set wr_singlescale
set wr_vecnames
let start = 0.15
let stop = vsup - 0.15 + 1e-6
dc vin $&start $&stop 0.05
let vos = v(inp) - v(out)
wrdata offset.txt vos
.endc
.end
