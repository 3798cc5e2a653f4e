* rrbuf mode change: LP raised and lowered with the follower running at three inputs
.include benches/split.inc

* 1 TOhm from every node to ground lets Newton find the operating point of the
* extracted core at ss_cold without ngspice's transient fallback
.options rshunt=1e12

.csparam vsup={vdd}

Vdd vdd 0 {vdd}
Vddi vdd vddi 0
Vssi vssi 0 0
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* LP high from 5 us to 25 us, 10 ns edges
Vlp lpsrc 0 pwl(0 0 5u 0 5.01u {vdd} 25u {vdd} 25.01u 0)
Rlp lpsrc lp 1k

* input scaled with the supply
Ein insrc 0 vdd 0 0.5
Rinp insrc inp 1k

Xdut inp out out pd lp ib vdd 0 vddi vssi rrbuf_split
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
let gains = vector(3)
let gains[0] = 0.2/vsup
let gains[1] = 0.5
let gains[2] = (vsup - 0.2)/vsup
let step = 0
while step < 3
  let gain = gains[step]
  alter ein gain = gain
  tran 10n 45u
  let ivdd = i(vddi)
  let ivss = i(vssi)
  wrdata modes_{$&step}.txt v(lp) v(inp) v(out) ivdd ivss v(xdut.vgp) v(xdut.vgn) v(vdd)
  echo "$&step $&gain" >> modes_index.txt
  destroy all
  let step = step + 1
end
.endc
.end
