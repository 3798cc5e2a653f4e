* rrbuf_input transconductance over the input common mode
.include spice/rrbuf_bias.spice
.include spice/rrbuf_sum.spice
.include spice/rrbuf_out.spice
.include benches/gm.inc

.param vcm_step=0.01
.csparam vsup={vdd}
.csparam dvcm={vcm_step}

* The copies' differential inputs sit 2 mV above and below the stage's own, 4 mV
* apart: a 1 % gm error would take 4 nA of current error, and the pairs' own
* curvature over that span stays below 0.1 %.
.param gm_delta=2m
.csparam delta={gm_delta}

* 1 TOhm from every node to ground lets Newton find the operating point at ss_cold
* without ngspice's transient fallback
.options rshunt=1e12
* Newton from the initial guess fails at the first point; dynamic gmin stepping finds
* it, and every later point starts from the one before
.options noopiter

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
.param lp=0
Vlp lpsrc 0 {lp*vdd}
Rlp lpsrc lp 1k

* VCM through 1 kOhm
Vcm cm 0 dc 0
Rinp cm inp 1k

* The summing stage's outputs run to a rail without the output stage and a DC loop,
* so OUT is held at mid-supply by the openloop bench's DC servo, INN = VCM + OUT -
* VDD/2 (its LC pair is a short in DC).
Bsv innsrc 0 v = v(cm) + v(out) - vdd/2
Rinn innsrc inn 1k

Xdut inp inn out pd lp ib vdd 0 rrbuf_gm delta={gm_delta}
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
dc vcm 0 $&vsup $&dvcm
let vcm = v(cm)
let held = v(out) - vsup/2
let up = i(v.xdut.vdn2u) - i(v.xdut.vdn1u)
let down = i(v.xdut.vdn2d) - i(v.xdut.vdn1d)
let gmn = (up - down)/(2*delta)
let up = i(v.xdut.vdp1u) - i(v.xdut.vdp2u)
let down = i(v.xdut.vdp1d) - i(v.xdut.vdp2d)
let gmp = (up - down)/(2*delta)
let gm = gmn + gmp
wrdata gm.txt vcm held gm gmn gmp
.endc
.end
