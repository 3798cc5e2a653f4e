* loop-gain sweep of the loopgain decks, which name their input source Vin, the
* follower's OUT out and its INN inn, and set vsup

* The AC analysis finds its own operating point at each step. keepopinfo keeps it as
* the plot op1, where OUT is checked, so no separate op is run.
.options keepopinfo

.control
set wr_singlescale
set wr_vecnames
let step = 0
let vin = 0.15
while vin < vsup - 0.15 + 1e-6
  alter vin dc = vin
  ac dec 20 1 1g
  let follow = op1.v(out) - vin
  if abs(follow) > 20e-3
    echo loopgain: operating point lost at input $&vin, OUT off by $&follow V
    quit 1
  end
  let t = -v(out)/v(inn)
  wrdata loopgain_{$&step}.txt t
  echo "$&step $&vin" >> loopgain_index.txt
  destroy all
  let step = step + 1
  let vin = vin + 0.05
end
.endc
