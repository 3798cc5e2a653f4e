* rrbuf_out quiescent current over its class-AB gate drive, at full power and in LP
.include spice/rrbuf_bias.spice
.include spice/rrbuf_input.spice
.include spice/rrbuf_sum.spice

* 1 TOhm from every node to ground lets Newton find the operating point of the
* extracted stage at ss_cold without ngspice's transient fallback
.options rshunt=1e12

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* LP rises at 30 us, 10 ns edge
Vlp lpsrc 0 pwl(0 0 30u 0 30.01u {vdd})
Rlp lpsrc lp 1k

* follower at mid-supply, so the load takes no current and the output pair idles
Vin insrc 0 {vdd/2}
Rinp insrc inp 1k

* The follower is wired as rrbuf.spice, with the output stage on its own supply and
* ground through 0 V sources. VGP and VGN come from the summing stage's floating
* class-AB control, which its replica stacks set.
Xbias ib pd lp pdb lpb vbn vbp vcn vcp vswn vswp vdd 0 rrbuf_bias
Xinput inp out dn1 dn2 dp1 dp2 vbn vbp vswn vswp vdd 0 rrbuf_input
Xsum dn1 dn2 dp1 dp2 vgp vgn vbn vbp vcn vcp pd pdb lp lpb vdd 0 rrbuf_sum
Xout vgp vgn out dn2 dp2 pd pdb vdd_out vss_out rrbuf_out
Vsupply_out vdd vdd_out 0
Vground_out vss_out 0 0
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
save vsupply_out#branch vground_out#branch out vgp vgn vdd lp
+ @n.xsum.xmabn_i1.nsg13_hv_pmos[ise] @n.xsum.xmabn_i2.nsg13_hv_pmos[ise]
+ @n.xsum.xmabp_i1.nsg13_hv_nmos[ise] @n.xsum.xmabp_i2.nsg13_hv_nmos[ise]
tran 20n 65u

* Each stack takes two bias units: the N stack from VDD through XMABN_I1 and
* XMABN_I2, the P stack to VSS through XMABP_I1 and XMABP_I2. PSP gives both a
* source current that leaves the device, so each reads negative.
let stack_n = -(@n.xsum.xmabn_i1.nsg13_hv_pmos[ise] + @n.xsum.xmabn_i2.nsg13_hv_pmos[ise])
let stack_p = -(@n.xsum.xmabp_i1.nsg13_hv_nmos[ise] + @n.xsum.xmabp_i2.nsg13_hv_nmos[ise])
let out_supply = i(vsupply_out)
let out_ground = i(vground_out)
wrdata outstage.txt out_supply out_ground v(out) v(vgp) v(vgn) v(vdd) v(lp) stack_n stack_p
.endc
.end
