* rrbuf_input: complementary pairs, current switches and 1:3 mirrors
.subckt rrbuf_input INP INN DN1 DN2 DP1 DP2 VBN VBP VSWN VSWP VDD VSS

* N pair: W/L 3.23 puts 5 uA at gm/ID near 10. L 6.5 um is the longest at which fT
* stays three times the largest UGF (ff_cold), for the least flicker noise
XMN1 DN1 INN TN VSS sg13_hv_nmos w=21u l=6.5u ng=2
XMN2 DN2 INP TN VSS sg13_hv_nmos w=21u l=6.5u ng=2

* P pair: W/L 11, 3.4 times the N pair from the kit's mobility ratio at 5 uA;
* L 3.5 um at the same fT rule as the N pair
* n-wells on the common source to avoid body effect in the headroom stack
XMP1 DP1 INN TP TP sg13_hv_pmos w=38.5u l=3.5u ng=2
XMP2 DP2 INP TP TP sg13_hv_pmos w=38.5u l=3.5u ng=2

* tails, Iref = 10 uA, two bias units each (L 4 um)
XMTN1 TN VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=4
XMTN2 TN VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=4
XMTP1 TP VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=8
XMTP2 TP VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=8

* current switches, a quarter of the beta of one pair device (a quarter to a half
* is allowed). At half, ngspice found no operating point at ff_cold: its gmin and
* source stepping pass through states with both switches on, where 9ab nears 1.
XMSN MIRP VSWN TN VSS sg13_hv_nmos w=13u l=16u ng=2
XMSP MIRN VSWP TP TP sg13_hv_pmos w=22u l=8u ng=2

* PMOS 1:3 mirror from MSN into the P tail, diode unit between the outputs;
* L 4 um, because at 1 um the gain came out near 3.2
XMMP1 TP MIRP VDD VDD sg13_hv_pmos w=80u l=4u ng=8
XMMP0 MIRP MIRP VDD VDD sg13_hv_pmos w=80u l=4u ng=8
XMMP2 TP MIRP VDD VDD sg13_hv_pmos w=80u l=4u ng=8
XMMP3 TP MIRP VDD VDD sg13_hv_pmos w=80u l=4u ng=8

* TP clamp. After a wake-up VBN settles within about 0.4 us but VBP takes over 1 us,
* and meanwhile the shared node drags TP below VSS through the P pair's gates. This
* follower from VDD holds TP near VSS until the P tail runs; in operation TP sits at
* least a VSG above VSS, which leaves it more than 0.5 V below threshold. Two fingers
* of the tail unit, because at 10/4 um TP still fell to -0.14 V (ff_cold).
XMCL VDD VBN TP VSS sg13_hv_nmos w=20u l=4u ng=2

* NMOS 1:3 mirror from MSP into the N tail, same rules
XMMN1 TN MIRN VSS VSS sg13_hv_nmos w=24u l=4u ng=4
XMMN0 MIRN MIRN VSS VSS sg13_hv_nmos w=24u l=4u ng=4
XMMN2 TN MIRN VSS VSS sg13_hv_nmos w=24u l=4u ng=4
XMMN3 TN MIRN VSS VSS sg13_hv_nmos w=24u l=4u ng=4
.ends rrbuf_input
