* rrbuf with 0 V sources in the input-stage drains, for the stage's own transconductance
.subckt rrbuf_sense INP INN OUT PD LP IBIAS VDD VSS
Xbias IBIAS PD LP PDB LPB VBN VBP VCN VCP VSWN VSWP VDD VSS rrbuf_bias
Xinput INP INN DN1 DN2 DP1 DP2 VBN VBP VSWN VSWP VDD VSS rrbuf_input
Xsum SN1 SN2 SP1 SP2 VGP VGN VBN VBP VCN VCP PD PDB LP LPB VDD VSS rrbuf_sum
Xout VGP VGN OUT SN2 SP2 PD PDB VDD VSS rrbuf_out

* each source reads its device's drain current as positive: the N drains sink
* from the summing stage, the P drains feed it
VDN1 SN1 DN1 0
VDN2 SN2 DN2 0
VDP1 DP1 SP1 0
VDP2 DP2 SP2 0
.ends rrbuf_sense
