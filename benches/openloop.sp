* rrbuf open-loop gain and UGF over the input common mode
.include spice/rrbuf.spice

.csparam vsup={vdd}

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* input: VCM plus AC through 1 kOhm
Vcm cm 0 dc 1.5 ac 1
Vcmdc cmdc 0 dc 1.5
Rinp cm inp 1k

* servo holds OUT at mid-supply, corner 1e-7 Hz; its output is kept within
* 0.2 V of the rails, because an input far beyond a rail gives the DC solver a
* false solution with OUT at a rail
Rsv out sv 1G
Csv sv 0 1.5915m
Esv innsrc 0 vol='min(max(v(cmdc) + v(sv) - vdd/2, -0.2), vdd + 0.2)'
Rinn innsrc inn 1k
.nodeset v(out)={vdd/2} v(sv)={vdd/2}

Xdut inp inn out pd ib vdd 0 rrbuf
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
  if abs(held) > 1e-3
    echo openloop: operating point lost at VCM $&vcm, OUT off mid-supply by $&held V
    quit 1
  end
  ac dec 20 1 100meg
  let h = v(out)/(v(inp) - v(inn))
  wrdata openloop_{$&step}.txt h
  echo "$&step $&vcm" >> openloop_index.txt
  destroy all
  let step = step + 1
  let vcm = vcm + 0.05
end
.endc
.end
