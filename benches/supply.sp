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

save vdd#branch vcopy#branch vsupply_bias#branch vsupply_input#branch vsupply_sum#branch
+ vsupply_out#branch vground_out#branch
+ ib out xdut.vgp xdut.vgn vdd outc xblocks.dn1 xblocks.dn2 xblocks.dp1 xblocks.dp2 xblocks.xinput.tn xblocks.xinput.tp

tran 20n 100u
let idd = -i(vdd)

* shares of the copy's supply current, each its block's own supply pin
*   bias: the five legs of rrbuf_bias (IBIAS comes from the bench's own supply)
*   input: the P tail and the PMOS 1:3 mirror (the N side runs on the top sources)
*   summing: the top sources and their gate-line replica, with the class-AB stacks
*   output: MOP
* The drawn summing stage is simulated from its extraction, which renumbers its
* devices, so the class-AB stacks can no longer be read apart from the sources.
let idd_bias = i(vsupply_bias)
let idd_input = i(vsupply_input)
let idd_summing = i(vsupply_sum)
let idd_output = i(vsupply_out)
wrdata supply.txt idd v(ib) v(out) v(xdut.vgp) v(xdut.vgn) v(vdd) idd_bias idd_input idd_summing idd_output

* the copy's common mode from VSS to VDD, OUT at mid-supply
dc vcm 0 $&vsup 0.01
let out_p = i(vsupply_out)
let out_n = i(vground_out)
wrdata supply_dc.txt out_p out_n v(xblocks.dn1) v(xblocks.dn2) v(xblocks.xinput.tn) v(xblocks.dp1) v(xblocks.dp2) v(xblocks.xinput.tp) v(outc)
.endc
.end
