* rrbuf summing and output stages: transimpedance from the input-stage drains to OUT
.include spice/rrbuf.spice
.include model/miller.inc

.csparam vsup={vdd}
.options rshunt=1e12
* Newton from the initial guess failed at every step of this deck at every corner of the
* sign-off run, and dynamic gmin stepping found the point; noopiter starts there
.options noopiter

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
.param lp=0
Vlp lpsrc 0 {lp*vdd}
Rlp lpsrc lp 1k

* inputs at mid-supply with no AC, OUT held there by the openloop bench's LC servo
.param vcm={vdd/2}
Vcm cm 0 dc {vcm}
Rinp cm inp 1k
Lsv out sv 1e9
Csv sv 0 2.533e3
* the openloop bench's helper for ngspice's transient operating point
Vhelp help 0 dc 0 pwl(0 1 1 1)
Bsv innsrc 0 v='vcm + v(sv) + v(help)*(v(out) - v(sv)) - vdd/2'
Rinn innsrc inn 1k

* a differential signal current of 1 A in all: half from each pair, then each pair alone
.param injn=0.25 injp=0.25 injp1=0 injp2=0
Xdut inp inn out pd lp ib vdd 0 rrbuf_miller injn={injn} injp={injp} injp1={injp1} injp2={injp2}
.include benches/load.inc

* 1 A into OUT alone, for the output node's own capacitance
.param injout=0
Iout 0 out dc 0 ac {injout}

.control
set wr_singlescale
set wr_vecnames
op
let held = v(out) - vsup/2
if abs(held) > 20e-3
  echo miller: operating point lost, OUT off mid-supply by $&held V
  quit 1
end
let idd = -i(vdd)
wrdata miller_op.txt idd
* pair probes, filled in by benches/model.tcl from the netlist

ac dec 40 10k 100meg
let z = v(out)
wrdata miller_both.txt z
destroy all

alterparam injn = 0.5
alterparam injp = 0
reset
ac dec 40 10k 100meg
let z = v(out)
wrdata miller_n.txt z
destroy all

alterparam injn = 0
alterparam injp = 0.5
reset
ac dec 40 10k 100meg
let z = v(out)
wrdata miller_p.txt z
destroy all

* the bottom mirror: 1 A into DP1 alone, then into DP2 alone
alterparam injp = 0
alterparam injp1 = 1
reset
ac dec 40 10k 1g
let z = v(out)
wrdata mirror_dp1.txt z
destroy all

alterparam injp1 = 0
alterparam injp2 = 1
reset
ac dec 40 10k 1g
let z = v(out)
wrdata mirror_dp2.txt z
destroy all

alterparam injp2 = 0
alterparam injout = 1
reset
ac dec 40 10k 1g
let z = v(out)
wrdata output_z.txt z
.endc
.end
