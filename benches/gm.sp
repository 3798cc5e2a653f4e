* rrbuf_input transconductance over the input common mode
.include spice/rrbuf_bias.spice
.include spice/rrbuf_sum.spice
.include spice/rrbuf_out.spice
.include benches/sense.inc

.param vcm_step=0.01
.csparam vsup={vdd}
.csparam dvcm={vcm_step}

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

* inputs: VCM with half the AC on each, through 1 kOhm
* VCMDC is VCM without its AC, for the servo's level shift; each step moves both by
* alter, so the circuit is not parsed again
Vcm cm 0 dc 0 ac 0.5
Vcmdc cmdc 0 dc 0
Rinp cm inp 1k

* The summing stage's outputs run to a rail without the output stage and a DC
* loop, so OUT is held at mid-supply by the openloop bench's LC servo on INN.
Lsv out sv 1e9
Csv sv 0 2.533e3
* the openloop bench's helper for ngspice's transient operating point
Vhelp help 0 dc 0 pwl(0 1 1 1)
Bsv innbase 0 v='v(cmdc) + v(sv) + v(help)*(v(out) - v(sv)) - vdd/2'
Vinn innsrc innbase dc 0 ac 0.5 180
Rinn innsrc inn 1k

Xdut inp inn out pd ib vdd 0 rrbuf_sense
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
let step = 0
let vcm = 0
while vcm < vsup + 1e-6
  alter vcm dc = vcm
  alter vcmdc dc = vcm
  op
  let held = v(out) - vsup/2
  if abs(held) > 20e-3
    echo gm: operating point lost at VCM $&vcm, OUT off mid-supply by $&held V
    quit 1
  end

  * 1 kHz: the loop is open and the drain nodes are still low impedance
  ac lin 1 1k 1k
  let gmn = (i(v.xdut.vdn2) - i(v.xdut.vdn1))/(v(inp) - v(inn))
  let gmp = (i(v.xdut.vdp1) - i(v.xdut.vdp2))/(v(inp) - v(inn))
  let gm = gmn + gmp
  wrdata gm_{$&step}.txt gm gmn gmp
  echo "$&step $&vcm" >> gm_index.txt
  destroy all
  let step = step + 1
  let vcm = vcm + dvcm
end
.endc
.end
