* rrbuf with every block on its own supply and ground pins, for each block's current
.subckt rrbuf_blocks INP INN OUT PD LP IBIAS VDDB VSSB VDDI VSSI VDDS VSSS VDDO VSSO
Xbias IBIAS PD LP PDB LPB VBN VBP VCN VCP VSWN VSWP VDDB VSSB rrbuf_bias
Xinput INP INN DN1 DN2 DP1 DP2 VBN VBP VSWN VSWP VDDI VSSI rrbuf_input
Xsum DN1 DN2 DP1 DP2 VGP VGN VBN VBP VCN VCP PD PDB LP LPB VDDS VSSS rrbuf_sum
Xout VGP VGN OUT DN2 DP2 PD PDB VDDO VSSO rrbuf_out
.ends rrbuf_blocks
