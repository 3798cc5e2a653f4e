* rrbuf shared-input handover: two followers on one sampling capacitor, one in power-down
.include benches/split.inc

* 1 TOhm from every node to ground lets Newton find the operating point of the
* extracted core at ss_cold without ngspice's transient fallback
.options rshunt=1e12

Vdd vdd 0 {vdd}
.include benches/bias.inc
XMB3 ibb bref vddb vddb sg13_hv_pmos w=20u l=10u ng=2
.param lp=0
Vlp lpsrc 0 {lp*vdd}

* A drives the shared node first; at 20 us it goes to power-down as B wakes, and
* at 50 us they swap back
Vpda pdasrc 0 pwl(0 0 20u 0 20.01u {vdd} 50u {vdd} 50.01u 0)
Vpdb pdbsrc 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 50u 0 50.01u {vdd})

* buffer A at 0.2 V, with its own supply pins for the top cell and the input stage
Via inasrc 0 0.2
Rinpa inasrc inpa 1k
Rpda pdasrc pda 1k
Rlpa lpsrc lpa 1k
Vsupa vdd vdd_a 0
Vddia vdd vddi_a 0
Vssia vssi_a 0 0
Xa inpa out out pda lpa ib vdd_a 0 vddi_a vssi_a rrbuf_split

* buffer B at VDD - 0.2 V
Vib inbsrc 0 {vdd-0.2}
Rinpb inbsrc inpb 1k
Rpdb pdbsrc pdb 1k
Rlpb lpsrc lpb 1k
Vsupb vdd vdd_b 0
Vddib vdd vddi_b 0
Vssib vssi_b 0 0
Xb inpb out out pdb lpb ibb vdd_b 0 vddi_b vssi_b rrbuf_split

.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
save vdd out inpa inpb
+ xa.dn1 xa.dn2 xa.dp1 xa.dp2 xa.xinput.tn xa.xinput.tp
+ xb.dn1 xb.dn2 xb.dp1 xb.dp2 xb.xinput.tn xb.xinput.tp
+ vsupa#branch vddia#branch vssia#branch vsupb#branch vddib#branch vssib#branch
tran 10n 80u

* each buffer's input-stage current out of VDDI and into VSSI, and its whole supply current
let ivdd_a = i(vddia)
let ivss_a = i(vssia)
let ivdd_b = i(vddib)
let ivss_b = i(vssib)
let idd_a = i(vsupa) + i(vddia)
let idd_b = i(vsupb) + i(vddib)
wrdata handover.txt v(vdd) v(out) v(inpa) v(inpb) ivdd_a ivss_a ivdd_b ivss_b idd_a idd_b
+ v(xa.dn1) v(xa.dn2) v(xa.dp1) v(xa.dp2) v(xa.xinput.tn) v(xa.xinput.tp)
+ v(xb.dn1) v(xb.dn2) v(xb.dp1) v(xb.dp2) v(xb.xinput.tn) v(xb.xinput.tp)
.endc
.end
