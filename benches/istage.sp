* rrbuf input-stage current over the common mode, DC and a slow sweep up and down
.include benches/split.inc

* 1 TOhm from every node to ground lets Newton find the operating point of the
* extracted core at ss_cold without ngspice's transient fallback
.options rshunt=1e12

.csparam vsup={vdd}

Vdd vdd 0 {vdd}
Vddi vddi 0 {vdd}
Vssi vssi 0 0
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
.param lp=0
Vlp lpsrc 0 {lp*vdd}
Rlp lpsrc lp 1k

* triangle 0 -> VDD -> 0 over 2 ms for the transient, DC value for the sweep
Vcm cm 0 dc 0 pwl(0 0 1m {vdd} 2m 0)
Rinp cm inp 1k

* level-shifted follower holds OUT at mid-supply: INN = OUT + VCM - VDD/2
Einn innsrc 0 vol='v(out) + v(cm) - vdd/2'
Rinn innsrc inn 1k

Xdut inp inn out pd lp ib vdd 0 vddi vssi rrbuf_split
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
dc vcm 0 $&vsup 0.01
let ivdd = -i(vddi)
let ivss = i(vssi)
wrdata istage_dc.txt ivdd ivss
tran 1u 2m
let ivdd = -i(vddi)
let ivss = i(vssi)
let vcm = v(cm)
wrdata istage_tran.txt vcm ivdd ivss
.endc
.end
