* rrbuf supply current at mid-supply, then in power-down, each block's share, and the output and input pairs over the common mode
.include spice/rrbuf.spice
.include benches/blocks.inc

* 1 TOhm from every node to ground lets Newton find the operating point of the
* extracted core at ss_cold without ngspice's transient fallback
.options rshunt=1e12

.csparam vsup={vdd}

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 pwl(0 0 50u 0 50.01u {vdd})
Rpd pdsrc pd 1k
.param lp=0
Vlp lpsrc 0 {lp*vdd}
Rlp lpsrc lp 1k
Vin insrc 0 {vdd/2}
Rinp insrc inp 1k

Xdut inp out out pd lp ib vdd 0 rrbuf
.include benches/load.inc

* The block copy runs beside the top cell on a supply of its own, with its own bias
* output, input and load. The top cell gives every figure that it gave alone, and the
* copy the shares and the sweep. Both follow the same PD edge.
XMB3 ibc bref vddb vddb sg13_hv_pmos w=20u l=10u ng=2
Vcopy vddc 0 {vdd}
Vcm cmsrc 0 {vdd/2}
Rcm cmsrc cmp 1k

* level-shifted follower, INN = OUT + VCM - VDD/2: the plain follower at mid-supply,
* and in the DC sweep of VCM it holds OUT at mid-supply
Einn cmnsrc 0 vol='v(outc) + v(cmsrc) - vdd/2'
Rinn cmnsrc cmn 1k

* each block's supply and ground through its own 0 V source
Vsupply_bias vddc vdd_bias 0
Vsupply_input vddc vdd_input 0
Vsupply_sum vddc vdd_sum 0
Vsupply_out vddc vdd_out 0
Vground_bias vss_bias 0 0
Vground_input vss_input 0 0
Vground_sum vss_sum 0 0
Vground_out vss_out 0 0

Xblocks cmp cmn outc pd lp ibc vdd_bias vss_bias vdd_input vss_input vdd_sum vss_sum vdd_out vss_out rrbuf_blocks
Clc outc 0 10p
Rlc outc mid 10k

.control
set wr_singlescale
set wr_vecnames

* rrbuf_sum is split by device, because it is still a schematic in sign-off. Once
* it is drawn, extraction renumbers its devices: these probes then find nothing,
* the lets below fail and no table is written.
save vdd#branch vcopy#branch vsupply_bias#branch vsupply_input#branch vsupply_out#branch vground_out#branch
+ ib out xdut.vgp xdut.vgn vdd outc xblocks.dn1 xblocks.dn2 xblocks.dp1 xblocks.dp2 xblocks.xinput.tn xblocks.xinput.tp
+ @n.xblocks.xsum.xms1.nsg13_hv_pmos[ise] @n.xblocks.xsum.xms2.nsg13_hv_pmos[ise]
+ @n.xblocks.xsum.xmbs.nsg13_hv_pmos[ise] @n.xblocks.xsum.xmabn_i1.nsg13_hv_pmos[ise]
+ @n.xblocks.xsum.xmabn_i2.nsg13_hv_pmos[ise] @n.xblocks.xsum.xmop_r.nsg13_hv_pmos[ise]
+ @n.xblocks.xsum.xmabc_i.nsg13_hv_pmos[ise]

tran 20n 100u
let idd = -i(vdd)

* shares of the copy's supply current, each as drawn from VDD
*   bias: the five legs of rrbuf_bias (IBIAS comes from the bench's own supply)
*   input: the P tail and the PMOS 1:3 mirror (the N side runs on the top sources)
*   summing: top sources XMS1 and XMS2 and their gate-line replica XMBS
*   class_ab: XMABN_I1 and XMABN_I2 atop the N stack, XMOP_R atop the P stack, and
*   XMABC_I atop the cascode gate's diodes
*   output: MOP
* PSP gives a PMOS terminal current with an NMOS sign, so a source on VDD reads negative.
let idd_bias = i(vsupply_bias)
let idd_input = i(vsupply_input)
let idd_summing = -(@n.xblocks.xsum.xms1.nsg13_hv_pmos[ise] + @n.xblocks.xsum.xms2.nsg13_hv_pmos[ise] + @n.xblocks.xsum.xmbs.nsg13_hv_pmos[ise])
let idd_class_ab = -(@n.xblocks.xsum.xmabn_i1.nsg13_hv_pmos[ise] + @n.xblocks.xsum.xmabn_i2.nsg13_hv_pmos[ise] + @n.xblocks.xsum.xmop_r.nsg13_hv_pmos[ise] + @n.xblocks.xsum.xmabc_i.nsg13_hv_pmos[ise])
let idd_output = i(vsupply_out)
wrdata supply.txt idd v(ib) v(out) v(xdut.vgp) v(xdut.vgn) v(vdd) idd_bias idd_input idd_summing idd_class_ab idd_output

* the copy's common mode from VSS to VDD, OUT at mid-supply
dc vcm 0 $&vsup 0.01
let out_p = i(vsupply_out)
let out_n = i(vground_out)
wrdata supply_dc.txt out_p out_n v(xblocks.dn1) v(xblocks.dn2) v(xblocks.xinput.tn) v(xblocks.dp1) v(xblocks.dp2) v(xblocks.xinput.tp) v(outc)
.endc
.end
