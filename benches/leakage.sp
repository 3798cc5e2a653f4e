* rrbuf power-down leakage of OUT, INP and INN with OUT forced from VSS to VDD
.include spice/rrbuf.spice

* 1 TOhm from every node to ground lets Newton find the first point of each sweep.
* Without it ngspice falls back on a transient operating point at ff_cold, which
* leaves nA of charging current in the first row. The shunts add 7.2 pA at most
* to the reading of INP or INN (two nodes each) and 3.6 pA to that of OUT.
.options rshunt=1e12

.csparam vsup={vdd}

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 {vdd}
Rpd pdsrc pd 1k
.param lp=0
Vlp lpsrc 0 {lp*vdd}
Rlp lpsrc lp 1k

* OUT forced with the load in place; Vsense reads the current into the pin
Vout out 0 dc 0
Vsense out outpin 0
.include benches/load.inc

* INN follows OUT from a source of its own, so its current is not OUT's
Einn innsrc 0 out 0 1
Rinn innsrc inn 1k
Vinp inpsrc 0 dc 0
Rinp inpsrc inp 1k

Xdut inp inn outpin pd lp ib vdd 0 rrbuf

.control
set wr_singlescale
set wr_vecnames
let inputs = vector(3)
let inputs[1] = vsup/2
let inputs[2] = vsup
let step = 0
while step < 3
  let vin = inputs[step]
  alter vinp dc = vin
  dc vout 0 $&vsup 0.01
  let i_out = i(vsense)
  let i_inp = -i(vinp)
  let i_inn = -i(einn)
  wrdata leakage_{$&step}.txt i_out i_inp i_inn v(inp) v(inn)
  echo "$&step $&vin" >> leakage_index.txt
  destroy all
  let step = step + 1
end
.endc
.end
