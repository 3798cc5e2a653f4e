* rrbuf with two copies of its input stage, for the stage's transconductance in a DC sweep
.subckt rrbuf_gm INP INN OUT PD LP IBIAS VDD VSS delta=1m
Xbias IBIAS PD LP PDB LPB VBN VBP VCN VCP VSWN VSWP VDD VSS rrbuf_bias
Xinput INP INN DN1 DN2 DP1 DP2 VBN VBP VSWN VSWP VDD VSS rrbuf_input
Xsum DN1 DN2 DP1 DP2 VGP VGN VBN VBP VCN VCP PD PDB LP LPB VDD VSS rrbuf_sum
Xout VGP VGN OUT DN2 DP2 PD PDB VDD VSS rrbuf_out

* The copies sit on the stage's own bias lines, common mode and drain voltages, with
* INP - INN moved up and down by DELTA, so their drain currents differ by gm times
* 2 DELTA. The drains are held by followers, so the copies take no current from the
* summing stage.
Xup INPU INNU DN1U DN2U DP1U DP2U VBN VBP VSWN VSWP VDD VSS rrbuf_input
Xdown INPD INND DN1D DN2D DP1D DP2D VBN VBP VSWN VSWP VDD VSS rrbuf_input

* inputs
BINPU INPU VSS v = v(INP,VSS) + delta/2
BINNU INNU VSS v = v(INN,VSS) - delta/2
BINPD INPD VSS v = v(INP,VSS) - delta/2
BINND INND VSS v = v(INN,VSS) + delta/2

* drains; each 0 V source reads its device's drain current as positive, the N drains
* sinking and the P drains sourcing
EDN1U HN1U VSS DN1 VSS 1
EDN2U HN2U VSS DN2 VSS 1
EDP1U HP1U VSS DP1 VSS 1
EDP2U HP2U VSS DP2 VSS 1
VDN1U HN1U DN1U 0
VDN2U HN2U DN2U 0
VDP1U DP1U HP1U 0
VDP2U DP2U HP2U 0

EDN1D HN1D VSS DN1 VSS 1
EDN2D HN2D VSS DN2 VSS 1
EDP1D HP1D VSS DP1 VSS 1
EDP2D HP2D VSS DP2 VSS 1
VDN1D HN1D DN1D 0
VDN2D HN2D DN2D 0
VDP1D DP1D HP1D 0
VDP2D DP2D HP2D 0
.ends rrbuf_gm
