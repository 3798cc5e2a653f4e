* follower under loop-gain test, for the loopgain decks that supply rrbuf

.csparam vsup={vdd}

* 1 TOhm from every node to ground lets Newton find the operating point at ss_cold
* without ngspice's transient fallback
.options rshunt=1e12
* Newton from the initial guess failed at every step of this deck at every corner of the
* sign-off run, and dynamic gmin stepping found the point; noopiter starts there
.options noopiter

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
.param lp=0
Vlp lpsrc 0 {lp*vdd}
Rlp lpsrc lp 1k

Vin insrc 0 dc 1.5
Rinp insrc inp 1k

* injection into the gate side of the loop, so T = -v(out)/v(inn)
Vinj inn out dc 0 ac 1

Xdut inp inn out pd lp ib vdd 0 rrbuf
.include benches/load.inc

.include benches/loopgain_control.inc
