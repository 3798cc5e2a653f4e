* rrbuf_sum transimpedance from the folding nodes into the output stage's gates, in the mode lp sets
.include spice/rrbuf_bias.spice
.include spice/rrbuf_input.spice
.include spice/rrbuf_out.spice

.csparam vsup={vdd}

* as in the openloop deck: 1 TOhm shunts for ss_cold, and dynamic gmin stepping from the start
.options rshunt=1e12
.options noopiter
.options keepopinfo

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
.param lp=0
Vlp lpsrc 0 {lp*vdd}
Rlp lpsrc lp 1k

* input stage at mid common mode sets the folding nodes' DC currents
Vcm cm 0 {vdd/2}
Rinp cm inp 1k

* DC servo as in the openloop deck: OUT held at mid-supply through INN, open at 1 Hz
* and above. HELP lets a transient operating point settle.
Lsv out sv 1e9
Csv sv 0 2.533e3
Vhelp help 0 dc 0 pwl(0 1 1 1)
Bsv innsrc 0 v='vdd/2 + v(sv) + v(help)*(v(out) - v(sv)) - vdd/2'
Rinn innsrc inn 1k

* The pairs' small-signal drain currents for a falling INP and a rising INN: each pair
* moves a quarter ampere out of one drain and into the other, so the differential
* current, which the gm bench's transconductance gives for the input stage, is 1 A.
* A single-ended drive into DN2 reads only a few kOhm in LP at the cold corners,
* where the top source runs near triode and absorbs the common-mode half.
Idn1 dn1 0 dc 0 ac 0.25
Idn2 0 dn2 dc 0 ac 0.25
Idp1 dp1 0 dc 0 ac 0.25
Idp2 0 dp2 dc 0 ac 0.25

Xbias ib pd lp pdb lpb vbn vbp vcn vcp vswn vswp vdd 0 rrbuf_bias
Xinput inp inn dn1 dn2 dp1 dp2 vbn vbp vswn vswp vdd 0 rrbuf_input
Xdut dn1 dn2 dp1 dp2 vgp vgn vbn vbp vcn vcp pd pdb lp lpb vdd 0 rrbuf_sum
Xout vgp vgn out dn2 dp2 pd pdb vdd 0 rrbuf_out
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
ac dec 10 0.1 100
let held = op1.v(out) - vsup/2
if abs(held) > 20e-3
  echo sum: operating point lost, OUT off mid-supply by $&held V
  quit 1
end
* An operating point from ngspice's transient fallback leaves HELP at 1, and the
* AC run then sees the servo closed. In LP at ss_cold and ff_cold gmin and source
* stepping fail and the fallback is taken, so the LP row runs where it binds.
if op1.v(help) > 0.5
  echo sum: operating point from the transient fallback, servo closed in the AC run
  quit 1
end
let zp = v(vgp)
let zn = v(vgn)
let aout = v(out)/v(vgp)
wrdata sum.txt zp zn aout
.endc
.end
