* rrbuf wake-up: supply ramp with PD low, then power-down and PD release
.include benches/split.inc

.csparam vsup={vdd}

* 10 us ramp from 1 us, so VDD reaches 99 % at 10.9 us
Vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
Vdut vdd vddd 0
Vddi vdd vddi 0
Vssi vssi 0 0

* bench bias on the ramped supply
Iref bref 0 5u
XMB1 bref bref vdd vdd sg13_hv_pmos w=20u l=10u ng=2
XMB2 ib bref vdd vdd sg13_hv_pmos w=20u l=10u ng=2

* PD high from 40 us to 70 us
Vpd pdsrc 0 pwl(0 0 40u 0 40.01u {vdd} 70u {vdd} 70.01u 0)
Rpd pdsrc pd 1k
.param lp=0
Elp lpsrc 0 vdd 0 {lp}
Rlp lpsrc lp 1k

* input scaled with the supply
Ein insrc 0 vdd 0 0.5
Rinp insrc inp 1k

Xdut inp out out pd lp ib vddd 0 vddi vssi rrbuf_split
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
  tran 10n 100u
  let ivdd = i(vddi)
  let ivss = i(vssi)
  let idut = i(vdut) + i(vddi)
  wrdata startup_{$&step}.txt v(vdd) v(inp) v(out) ivdd ivss idut v(xdut.vgp) v(xdut.vgn)
  echo "$&step $&gain" >> startup_index.txt
  destroy all
  let step = step + 1
end
.endc
.end
