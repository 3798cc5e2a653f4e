* rrbuf open-loop output swing, 100 mV overdrive each way at mid-supply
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

* high for 20 us, then low for 20 us
Vin insrc 0 pwl(0 {vdd/2+0.1} 20u {vdd/2+0.1} 20.01u {vdd/2-0.1})
Rinp insrc inp 1k
Vref refsrc 0 {vdd/2}
Rinn refsrc inn 1k

Xdut inp inn out pd lp ib vdd 0 rrbuf
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
tran 10n 40u
wrdata swing.txt v(out) v(xdut.vgp) v(xdut.vgn) v(vdd)
.endc
.end
