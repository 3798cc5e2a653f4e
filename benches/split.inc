* rrbuf with the input stage on its own supply pins, for its current
.subckt rrbuf_split INP INN OUT PD LP IBIAS VDD VSS VDDI VSSI
Xbias IBIAS PD LP PDB LPB VBN VBP VCN VCP VSWN VSWP VDD VSS rrbuf_bias
Xinput INP INN DN1 DN2 DP1 DP2 VBN VBP VSWN VSWP VDDI VSSI rrbuf_input
Xsum DN1 DN2 DP1 DP2 VGP VGN VBN VBP VCN VCP PD PDB LP LPB VDD VSS rrbuf_sum
Xout VGP VGN OUT DN2 DP2 PD PDB VDD VSS rrbuf_out
.ends rrbuf_split
