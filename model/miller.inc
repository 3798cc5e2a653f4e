* rrbuf with AC current sources on the pairs' drains
.subckt rrbuf_miller INP INN OUT PD LP IBIAS VDD VSS injn=0 injp=0 injp1=0 injp2=0
Xbias IBIAS PD LP PDB LPB VBN VBP VCN VCP VSWN VSWP VDD VSS rrbuf_bias
Xinput INP INN DN1 DN2 DP1 DP2 VBN VBP VSWN VSWP VDD VSS rrbuf_input
Xsum DN1 DN2 DP1 DP2 VGP VGN VBN VBP VCN VCP PD PDB LP LPB VDD VSS rrbuf_sum
Xout VGP VGN OUT DN2 DP2 PD PDB VDD VSS rrbuf_out

* each source moves signal current from one drain net to the other, in the
* sense that a positive INP - INN moves the pair's own current
IINJN DN2 DN1 dc 0 ac {injn}
IINJP DP2 DP1 dc 0 ac {injp}

* current into one side of the bottom mirror alone, for its transfer
IINJP1 VSS DP1 dc 0 ac {injp1}
IINJP2 VSS DP2 dc 0 ac {injp2}
.ends rrbuf_miller
