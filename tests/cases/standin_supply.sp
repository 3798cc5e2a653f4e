* rrbuf_blocks and rrbuf stand-ins: follower whose blocks draw set currents, lower in power-down
.param dut_bias=25u dut_input=10u dut_source=50u dut_replica=10u dut_stack=10u dut_stray=0
.param dut_mop_low=60u dut_mop_high=100u dut_mon_low=90u dut_mon_high=70u
.param dut_dn1=0.3 dut_dn2=0.4 dut_dp1=0.25 dut_dp2=0.2
.param dut_ipd=1u dut_ibias_pd=0.3 dut_gate_p=0.5 dut_gate_n=0.5 dut_renamed=0

* The summing stage's shares flow through kit PMOS devices named as in rrbuf_sum,
* each carrying exactly the current of the sink on its drain. DUT_STRAY is drawn
* past them, and DUT_RENAMED renames one of them.
.subckt standin_sum VDD VSS ASSERTED
XMS1 DS1 VSS VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMS2 DS2 VSS VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMBS DBS VSS VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMABN_I1 DAN1 VSS VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
XMABN_I2 DAN2 VSS VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
.if (dut_renamed == 1)
XMOP_X DOP VSS VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
.else
XMOP_R DOP VSS VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
.endif
XMABC_I DAC VSS VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
BS1 DS1 VSS i = {dut_source}*(1 - v(ASSERTED,VSS))
BS2 DS2 VSS i = {dut_source}*(1 - v(ASSERTED,VSS))
BBS DBS VSS i = {dut_replica}*(1 - v(ASSERTED,VSS))
BAN1 DAN1 VSS i = 0.5*{dut_stack}*(1 - v(ASSERTED,VSS))
BAN2 DAN2 VSS i = 0.5*{dut_stack}*(1 - v(ASSERTED,VSS))
BOP DOP VSS i = 0.5*{dut_stack}*(1 - v(ASSERTED,VSS))
BAC DAC VSS i = 0.5*{dut_stack}*(1 - v(ASSERTED,VSS))
Bstray VDD VSS i = {dut_stray}*(1 - v(ASSERTED,VSS))
.ends standin_sum

* Tails and drains of the pairs: TN and TP follow the input 0.9 V away and stop
* at the rails, DN1 and DN2 sit DUT_DN1 and DUT_DN2 below VDD, DP1 and DP2 at
* DUT_DP1 and DUT_DP2 above VSS.
.subckt standin_input INP DN1 DN2 DP1 DP2 VDD VSS
BTN TN VSS v = max(v(INP,VSS) - 0.9, 0)
BTP TP VSS v = min(v(INP,VSS) + 0.9, v(VDD,VSS))
BDN1 DN1 VSS v = v(VDD,VSS) - {dut_dn1}
BDN2 DN2 VSS v = v(VDD,VSS) - {dut_dn2}
BDP1 DP1 VSS v = {dut_dp1}
BDP2 DP2 VSS v = {dut_dp2}
.ends standin_input

.subckt rrbuf_blocks INP INN OUT PD LP IBIAS VDDB VSSB VDDI VSSI VDDS VSSS VDDO VSSO
Basserted asserted VSSB v = 0.5*(1 + tanh((v(PD,VSSB) - 0.5*v(VDDB,VSSB))/0.05))
Bbias VDDB VSSB i = {dut_bias}*(1 - v(asserted,VSSB)) + {dut_ipd}*v(asserted,VSSB)
Bstage VDDI VSSI i = {dut_input}*(1 - v(asserted,VSSB))
Xinput INP DN1 DN2 DP1 DP2 VDDI VSSI standin_input
Xsum VDDS VSSS asserted standin_sum

* output pair currents linear in the input from VSS to VDD; OUT is held by the
* amplifier, which takes their difference
Bout OUT VSSB v = 0.5*v(VDDB,VSSB) + 1e4*v(INP,INN)
Bmop VDDO OUT i = (1 - v(asserted,VSSB))*({dut_mop_low} + ({dut_mop_high} - {dut_mop_low})*v(INP,VSSB)/v(VDDB,VSSB))
Bmon OUT VSSO i = (1 - v(asserted,VSSB))*({dut_mon_low} + ({dut_mon_high} - {dut_mon_low})*v(INP,VSSB)/v(VDDB,VSSB))

* IBIAS sees 100 kOhm in operation and is held at dut_ibias_pd through 1 Ohm in power-down
Bibias IBIAS VSSB i = (1 - v(asserted,VSSB))*v(IBIAS,VSSB)/1e5 + v(asserted,VSSB)*(v(IBIAS,VSSB) - {dut_ibias_pd})

Bvgp vgp VSSB v = {dut_gate_p}
Bvgn vgn VSSB v = {dut_gate_n}
.ends rrbuf_blocks

* the top cell: the same blocks on one supply, with its gate nodes at the top
.subckt rrbuf INP INN OUT PD LP IBIAS VDD VSS
Xblocks INP INN OUT PD LP IBIAS VDD VSS VDD VSS VDD VSS VDD VSS rrbuf_blocks
Bvgp vgp VSS v = {dut_gate_p}
Bvgn vgn VSS v = {dut_gate_n}
.ends rrbuf
