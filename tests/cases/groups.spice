* rrbuf cells for the connectivity tests: fingers renumbered, drain and source
* swapped on some devices and rail dummies, as an extraction gives them
.subckt rrbuf_input INP INN DN1 DN2 DP1 DP2 VBN VBP VSWN VSWP VDD VSS
X0 tn INN DN1 VSS sg13_hv_nmos ad=2.21p pd=13.68u as=2.21p ps=13.68u
+ w=6.5u l=4u pre_layout=0
X1 DN2 INP tn VSS sg13_hv_nmos w=6.5u l=4u pre_layout=0
X2 tp inp DP2 tp sg13_hv_pmos w=11u l=2u pre_layout=0
X3 DP1 INN tp tp sg13_hv_pmos w=11u l=2u rfmode=0 pre_layout=0
X4 VSS VSS VSS VSS sg13_hv_nmos w=6u l=4u pre_layout=0
X5 tp tp tp tp sg13_hv_pmos w=11u l=2u pre_layout=0
X6 tn VBN VSS VSS sg13_hv_nmos w=10u l=4u pre_layout=0
X7 mirp VSWN tn VSS sg13_hv_nmos w=6.5u l=8u pre_layout=0
X8 TP mirp VDD VDD sg13_hv_pmos w=10u l=4u pre_layout=0
C0 INP VSS 1.2f
.ends rrbuf_input

* ports in another order than in spice/, with PD and PDB
.subckt rrbuf_sum DN1 DN2 DP1 DP2 PD PDB VGP VGN VBN VBP VCP VCN VDD VSS
XRS1 VDD SS1 VSS rppd w=4u l=25u
XRS2 SS2 VDD VSS rppd w=4u l=25u
XMS1 DN1 VBS SS1 VDD sg13_hv_pmos w=240u l=2u ng=12
XMS2 SS2 VBS DN2 VDD sg13_hv_pmos w=240u l=2u ng=12
* an undegenerated source, whose far diffusion is the rail
XMS3 DN1 VBS VDD VDD sg13_hv_pmos w=20u l=2u ng=1
XMC3 FA VCP DN1 VDD sg13_hv_pmos w=320u l=2u ng=16
XMC4 DN2 VCP VGP VDD sg13_hv_pmos w=320u l=2u ng=16
XMC1 FB VCN DP1 VSS sg13_hv_nmos w=120u l=2u ng=12
XMC2 VGN VCN DP2 VSS sg13_hv_nmos w=120u l=2u ng=12
XMB1 DP1 FB SB1 VSS sg13_hv_nmos w=160u l=4u ng=16
XMB2 SB2 FB DP2 VSS sg13_hv_nmos w=160u l=4u ng=16
XRB1 SB1 VSS VSS rppd w=4u l=25u
XRB2 VSS SB2 VSS rppd w=4u l=25u
XRBS VDD SBS VSS rppd w=1u l=31u
XMBS SBS VBS VBS VDD sg13_hv_pmos w=48u l=2u ng=4
XMD VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMOFF VBS PDB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
CWFA FA VSS 20f
.ends rrbuf_sum

.subckt rrbuf INP INN OUT PD IBIAS VDD VSS
Xinput INP INN DN1 DN2 DP1 DP2 VBN VBP VSWN VSWP VDD VSS rrbuf_input
Xsum DN1 DN2 DP1 DP2 PD PDB VGP VGN VBN VBP VCP VCN VDD VSS rrbuf_sum
RL OUT VSS 10k
.ends rrbuf
