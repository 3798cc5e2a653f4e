* loop-gain sweep of the loopgain decks, which name their input source Vin, their LP
* source Vlp, the follower's OUT out and its INN inn, and set vsup and lp_sweep

* The AC analysis finds its own operating point at each step. keepopinfo keeps it as
* the plot op1, where OUT is checked, so no separate op is run.
.options keepopinfo

.control
set wr_singlescale
set wr_vecnames

* full power, then LP unless lp_sweep is 0, each over the follower's input range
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
