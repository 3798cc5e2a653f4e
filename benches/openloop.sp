* rrbuf open-loop gain and UGF over the input common mode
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


* input: VCM plus AC through 1 kOhm
* VCMDC is VCM without its AC, for the servo's level shift; each step moves both by
* alter, so the circuit is not parsed again
Vcm cm 0 dc 0 ac 1
Vcmdc cmdc 0 dc 0
Rinp cm inp 1k

* DC servo holds OUT at mid-supply: an LC low-pass with its corner at 1e-7 Hz
* feeds a level shift, INN = VCM + v(sv) - VDD/2. The inductor is a short for
* the operating point, so Newton sees a plain level-shifted follower; at 1 Hz
* and above the loop is open.
Lsv out sv 1e9
Csv sv 0 2.533e3

* When Newton and its gmin and source stepping fail, ngspice falls back to a
* transient operating point, in which the 1e-7 Hz servo cannot settle. HELP
* is 0 at DC and AC but 1 in that transient, so there the level shift follows OUT
* directly and the follower settles. It changes no operating point and no AC result.
Vhelp help 0 dc 0 pwl(0 1 1 1)
Bsv innsrc 0 v='v(cmdc) + v(sv) + v(help)*(v(out) - v(sv)) - vdd/2'
Rinn innsrc inn 1k

Xdut inp inn out pd lp ib vdd 0 rrbuf
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
let step = 0
let vcm = 0
while vcm < vsup + 1e-6
  alter vcm dc = vcm
  alter vcmdc dc = vcm
  ac dec 20 1 100meg
  let held = op1.v(out) - vsup/2
  if abs(held) > 20e-3
    echo openloop: operating point lost at VCM $&vcm, OUT off mid-supply by $&held V
    quit 1
  end
  let h = v(out)/(v(inp) - v(inn))
  let fb_vgn = unitvec(length(h)) * (op1.v(xdut.xsum.fb) - op1.v(xdut.vgn))
  wrdata openloop_{$&step}.txt h fb_vgn
  echo "$&step $&vcm" >> openloop_index.txt
  destroy all
  let step = step + 1
  let vcm = vcm + 0.05
end
.endc
.end
