* rrbuf input-stage drive into the summing stage, inputs overdriven, OUT held at mid-supply
.include spice/rrbuf.spice
.include benches/sense.inc

.csparam vsup={vdd}
.options rshunt=1e12

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
.param lp=0
Vlp lpsrc 0 {lp*vdd}
Rlp lpsrc lp 1k

* VCM swept, INP and INN apart by the overdrive, each through 1 kOhm
Vcm cm 0 dc 0
Vodp insrc cm dc 0.4
Vodn cm innsrc dc 0.4
Rinp insrc inp 1k
Rinn innsrc inn 1k

* an ideal source holds OUT, so the output stage's own current goes into it
Vout out 0 {vdd/2}
Xdut inp inn out pd lp ib vdd 0 rrbuf_sense

.control
set wr_singlescale
set wr_vecnames
let stop = vsup + 1e-6
dc vcm 0 $&stop 0.05
let idiff = i(v.xdut.vdn2) - i(v.xdut.vdn1) + i(v.xdut.vdp1) - i(v.xdut.vdp2)
wrdata slew_rise.txt idiff
destroy all

alter vodp dc = -0.4
alter vodn dc = -0.4
dc vcm 0 $&stop 0.05
let idiff = i(v.xdut.vdn2) - i(v.xdut.vdn1) + i(v.xdut.vdp1) - i(v.xdut.vdp2)
wrdata slew_fall.txt idiff
.endc
.end
