* rrbuf supply current by block, power-down current, and the output and input pairs over the common mode
.include benches/blocks.inc

* 1 TOhm from every node to ground lets Newton find the operating point of the
* extracted core at ss_cold without ngspice's transient fallback
.options rshunt=1e12

.csparam vsup={vdd}

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 pwl(0 0 50u 0 50.01u {vdd})
Rpd pdsrc pd 1k
Vin insrc 0 {vdd/2}
Rinp insrc inp 1k

* level-shifted follower, INN = OUT + VIN - VDD/2. At VIN = VDD/2 it is the plain
* follower, and in the DC sweep it holds OUT at mid-supply
Einn innsrc 0 vol='v(out) + v(insrc) - vdd/2'
Rinn innsrc inn 1k

* each block's supply and ground through its own 0 V source
Vsupply_bias vdd vdd_bias 0
Vsupply_input vdd vdd_input 0
Vsupply_sum vdd vdd_sum 0
Vsupply_out vdd vdd_out 0
Vground_bias vss_bias 0 0
Vground_input vss_input 0 0
Vground_sum vss_sum 0 0
Vground_out vss_out 0 0

Xdut inp inn out pd ib vdd_bias vss_bias vdd_input vss_input vdd_sum vss_sum vdd_out vss_out rrbuf_blocks
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames

* rrbuf_sum is split by device, because it is still a schematic in sign-off. Once
* it is drawn, extraction renumbers its devices: these probes then find nothing,
* the lets below fail and no table is written.
save vdd#branch vsupply_bias#branch vsupply_input#branch vsupply_out#branch vground_out#branch
+ ib out xdut.vgp xdut.vgn vdd xdut.dn1 xdut.dn2 xdut.dp1 xdut.dp2 xdut.xinput.tn xdut.xinput.tp
+ @n.xdut.xsum.xms1.nsg13_hv_pmos[ise] @n.xdut.xsum.xms2.nsg13_hv_pmos[ise]
+ @n.xdut.xsum.xmbs.nsg13_hv_pmos[ise] @n.xdut.xsum.xmabn_i1.nsg13_hv_pmos[ise]
+ @n.xdut.xsum.xmabn_i2.nsg13_hv_pmos[ise] @n.xdut.xsum.xmop_r.nsg13_hv_pmos[ise]

tran 20n 100u
let idd = -i(vdd)

* shares of idd, each as drawn from VDD
*   bias: the five legs of rrbuf_bias (IBIAS comes from the bench's own supply)
*   input: the P tail and the PMOS 1:3 mirror (the N side runs on the top sources)
*   summing: top sources XMS1 and XMS2 and their gate-line replica XMBS
*   class_ab: XMABN_I1 and XMABN_I2 atop the N stack, XMOP_R atop the P stack
*   output: MOP
* PSP gives a PMOS terminal current with an NMOS sign, so a source on VDD reads negative.
let idd_bias = i(vsupply_bias)
let idd_input = i(vsupply_input)
let idd_summing = -(@n.xdut.xsum.xms1.nsg13_hv_pmos[ise] + @n.xdut.xsum.xms2.nsg13_hv_pmos[ise] + @n.xdut.xsum.xmbs.nsg13_hv_pmos[ise])
let idd_class_ab = -(@n.xdut.xsum.xmabn_i1.nsg13_hv_pmos[ise] + @n.xdut.xsum.xmabn_i2.nsg13_hv_pmos[ise] + @n.xdut.xsum.xmop_r.nsg13_hv_pmos[ise])
let idd_output = i(vsupply_out)
wrdata supply.txt idd v(ib) v(out) v(xdut.vgp) v(xdut.vgn) v(vdd) idd_bias idd_input idd_summing idd_class_ab idd_output

* common mode from VSS to VDD, OUT at mid-supply
dc vin 0 $&vsup 0.01
let out_p = i(vsupply_out)
let out_n = i(vground_out)
wrdata supply_dc.txt out_p out_n v(xdut.dn1) v(xdut.dn2) v(xdut.xinput.tn) v(xdut.dp1) v(xdut.dp2) v(xdut.xinput.tp) v(out)
.endc
.end
