* rrbuf power-down leakage of OUT, INP and INN, entered from the running follower
.include spice/rrbuf.spice

* 1 TOhm from every node to ground lets Newton find the operating point of the
* extracted core at ss_cold without ngspice's transient fallback. The shunts on the
* pins add 3.6 pA at most to a reading.
.options rshunt=1e12

* schedule: PD rises at 10 us, OUT and INN go over to their own sources at 15 us,
* and nine holds of 100 us start at 16 us
.param tpd=10u tforce=15u tstart=16u hold=100u edge=10n
.param low=0 middle={vdd/2} high={vdd}

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 pwl(0 0 {tpd} 0 {tpd+edge} {vdd})
Rpd pdsrc pd 1k
.param lp=0
Vlp lpsrc 0 {lp*vdd}
Rlp lpsrc lp 1k

* INP at mid-supply, then at VSS, VDD/2 and VDD for three holds each
Vinp inpsrc 0 pwl(0 {middle}
+ {tstart} {middle} {tstart+edge} {low}
+ {tstart+3*hold} {low} {tstart+3*hold+edge} {middle}
+ {tstart+6*hold} {middle} {tstart+6*hold+edge} {high})
Rinp inpsrc inpr 1k

* OUT and INN levels, VSS, VDD/2 and VDD in every INP hold
.param l0={tstart} l1={tstart+hold} l2={tstart+2*hold} l3={tstart+3*hold} l4={tstart+4*hold}
.param l5={tstart+5*hold} l6={tstart+6*hold} l7={tstart+7*hold} l8={tstart+8*hold}
Vforce forcesrc 0 pwl(0 {middle}
+ {l0} {middle} {l0+edge} {low} {l1} {low} {l1+edge} {middle} {l2} {middle} {l2+edge} {high}
+ {l3} {high} {l3+edge} {low} {l4} {low} {l4+edge} {middle} {l5} {middle} {l5+edge} {high}
+ {l6} {high} {l6+edge} {low} {l7} {low} {l7+edge} {middle} {l8} {middle} {l8+edge} {high})
Vinn innsrc 0 pwl(0 {middle}
+ {l0} {middle} {l0+edge} {low} {l1} {low} {l1+edge} {middle} {l2} {middle} {l2+edge} {high}
+ {l3} {high} {l3+edge} {low} {l4} {low} {l4+edge} {middle} {l5} {middle} {l5+edge} {high}
+ {l6} {high} {l6+edge} {low} {l7} {low} {l7+edge} {middle} {l8} {middle} {l8+edge} {high})

* bench switches, 0.01 Ohm on and 1 TOhm off, turned over in 10 ns at 15 us: the
* load and INN's feedback from OUT open, the forcing source and INN's own close
Vswitch over 0 pwl(0 0 {tforce} 0 {tforce+edge} 1)
Bload outpin out i = v(outpin,out)*(1e-12 + 100*(1 - v(over)))
Bforce forcesrc outpin i = v(forcesrc,outpin)*(1e-12 + 100*v(over))
Bfeedback outpin innsw i = v(outpin,innsw)*(1e-12 + 100*(1 - v(over)))
Bown innsrc innsw i = v(innsrc,innsw)*(1e-12 + 100*v(over))
.include benches/load.inc

* current into each pin, read beside the pin so no switch leaks into it
Vsout outpin outdut 0
Rinn innsw innr 1k
Vsinn innr inn 0
Vsinp inpr inp 0

Xdut inp inn outdut pd lp ib vdd 0 rrbuf

.control
set wr_singlescale
set wr_vecnames
save pd inp inn outdut vsout#branch vsinp#branch vsinn#branch

* Steps of up to 1 us keep the long holds cheap. The PWL corners still force short
* steps at every edge.
tran 1u 916u

let i_out = i(vsout)
let i_inp = i(vsinp)
let i_inn = i(vsinn)
wrdata leakage.txt v(pd) v(inp) v(inn) v(outdut) i_out i_inp i_inn
.endc
.end
