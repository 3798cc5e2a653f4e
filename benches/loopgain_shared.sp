* rrbuf follower loop gain with a second buffer in power-down on OUT
.include spice/rrbuf.spice

.csparam vsup={vdd}

* 1 TOhm from every node to ground lets Newton find the operating point at ss_cold
* without ngspice's transient fallback
.options rshunt=1e12
* Newton from the initial guess failed at every step of the loopgain deck at every
* corner of the sign-off run, and dynamic gmin stepping found the point; noopiter starts there
.options noopiter

Vdd vdd 0 {vdd}
.include benches/bias.inc
XMB3 ibs bref vddb vddb sg13_hv_pmos w=20u l=10u ng=2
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

* the sleeping buffer: INN and OUT on the shared node, INP at mid-supply
Vpdsleep pdsleepsrc 0 {vdd}
Rpdsleep pdsleepsrc pdsleep 1k
Rlpsleep lpsrc lpsleep 1k
Vinsleep insleepsrc 0 {vdd/2}
Rinsleep insleepsrc inpsleep 1k
Xsleep inpsleep out out pdsleep lpsleep ibs vdd 0 rrbuf

.include benches/load.inc

.include benches/loopgain_control.inc
.end
