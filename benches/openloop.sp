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

* servo holds OUT at mid-supply, corner 1e-7 Hz
Rsv out sv 1G
Csv sv 0 1.5915m
Esv innsrc 0 vol='v(cmdc) + v(sv) - vdd/2'
Rinn innsrc inn 1k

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
