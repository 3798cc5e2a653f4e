* rrbuf follower loop gain by voltage injection between OUT and INN
.include spice/rrbuf.spice

.csparam vsup={vdd}

* 1 TOhm from every node to ground lets Newton find the operating point at ss_cold
* without ngspice's transient fallback
.options rshunt=1e12
* Newton from the initial guess failed at every step of this deck at every corner of the
* sign-off run, and dynamic gmin stepping found the point; noopiter starts there
.options noopiter
* The AC analysis finds its own operating point at each step. keepopinfo keeps it as
* the plot op1, where OUT is checked, so no separate op is run.
.options keepopinfo

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
.param lp=0
Vlp lpsrc 0 {lp*vdd}
Rlp lpsrc lp 1k
.param lp_sweep=1
.csparam lp_sweep={lp_sweep}

Vin insrc 0 dc 1.5
Rinp insrc inp 1k

* injection into the gate side of the loop, so T = -v(out)/v(inn)
Vinj inn out dc 0 ac 1

Xdut inp inn out pd lp ib vdd 0 rrbuf
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames

* full power, then LP, each over the follower's input range
let modes = 1 + lp_sweep
let mode = 0
while mode < modes
  if mode = 1
    alter vlp dc = vsup
    set sweep = loopgain_lp
  else
    set sweep = loopgain
  end
  let step = 0
  let vin = 0.15
  while vin < vsup - 0.15 + 1e-6
    alter vin dc = vin
    ac dec 20 1 1g
    let follow = op1.v(out) - vin
    if abs(follow) > 20e-3
      echo loopgain: operating point lost at input $&vin in $sweep, OUT off by $&follow V
      quit 1
    end
    let t = -v(out)/v(inn)
    wrdata {$sweep}_{$&step}.txt t
    echo "$&step $&vin" >> {$sweep}_index.txt
    destroy all
    let step = step + 1
    let vin = vin + 0.05
  end
  let mode = mode + 1
end
.endc
.end
