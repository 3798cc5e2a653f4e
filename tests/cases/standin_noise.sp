* rrbuf stand-in: ideal follower behind a chain of resistors, each posing as a device of one noise group
.param dut_pair=10k dut_source=10k dut_degeneration=10k dut_mirror=10k dut_rest=10k

* kit cells as a resistor from drain to source (rppd: from 1 to 2), so the deck
* runs without the kit, whose own definitions would take precedence
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 r=1k
Rchannel d s {r}
.ends sg13_hv_nmos
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 r=1k
Rchannel d s {r}
.ends sg13_hv_pmos
.subckt rppd 1 2 bn w=1u l=1u r=1k
Rbody 1 2 {r}
.ends rppd

* INP, pair, DN1, source, SS1, degeneration, X1, cascode, DN2, link, DP1, mirror, VGP, rest, OUT
.subckt rrbuf_input INP INN DN1 DN2 DP1 DP2 VBN VBP VSWN VSWP VDD VSS
Vlink TN INP 0
* drain and source swapped, as an extraction may give them
XMN1 TN INP DN1 VSS sg13_hv_nmos r={dut_pair}
* a pair device off the chain, a bias device and a dummy, all silent at OUT
XMN2 DP2 INN VSS VSS sg13_hv_nmos r=100k
XMT DP2 VBP VDD VDD sg13_hv_pmos r=100k
XMD VSS VSS VSS VSS sg13_hv_nmos
.ends rrbuf_input

.subckt rrbuf_sum DN1 DN2 DP1 DP2 VGP VGN VBN VBP VCN VCP VDD VSS
XMS1 DN1 VBN SS1 VDD sg13_hv_pmos r={dut_source}
XRS1 SS1 X1 VSS rppd r={dut_degeneration}
XMC3 X1 VCP DN2 VDD sg13_hv_pmos r={dut_rest}
Rlink DN2 DP1 {dut_rest}
XMB1 DP1 VBN VGP VSS sg13_hv_nmos r={dut_mirror}
* a bias-line resistor on a rail, no degeneration
XRBS VDD SBS VSS rppd r=100k
.ends rrbuf_sum

.subckt rrbuf INP INN OUT PD LP IBIAS VDD VSS
Xinput INP INN DN1 DN2 DP1 DP2 VSS VSS VSS VSS VDD VSS rrbuf_input
Xsum DN1 DN2 DP1 DP2 VGP VSS VSS VSS VSS VSS VDD VSS rrbuf_sum
Rrest VGP sense {dut_rest}
Eout OUT VSS sense VSS 1
Rbias IBIAS VSS 100k
.ends rrbuf
