* rrbuf_bias: reference, bias legs, power-down and low-power mode
.subckt rrbuf_bias IBIAS PD LP PDB LPB VBN VBP VCN VCP VSWN VSWP VDD VSS

* PD and LP inverters, minimum hv lengths of the 3.3 V gate rating
XMIP PDB PD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMIN PDB PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMLIP LPB LP VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMLIN LPB LP VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* reference diode, the NMOS bias unit (5 uA, one 40 um finger); L 4 um so copies agree
* across drain voltages
XMREF IBIAS IBIAS VSS VSS sg13_hv_nmos w=40u l=4u ng=1
XMPASS IBIAS PDB VBN VSS sg13_hv_nmos w=2u l=0.6u ng=1

* LP: three more reference units share IBIAS, so every unit copy runs at a quarter
XMREF1 XREF IBIAS VSS VSS sg13_hv_nmos w=40u l=4u ng=1
XMREF2 XREF IBIAS VSS VSS sg13_hv_nmos w=40u l=4u ng=1
XMREF3 XREF IBIAS VSS VSS sg13_hv_nmos w=40u l=4u ng=1
XMREF_S IBIAS LP XREF VSS sg13_hv_nmos w=4u l=0.6u ng=1

* PMOS bias unit, two 40 um fingers, L 4 um as for the NMOS unit
XMN_BP VBP VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=1
XMP_BP VBP VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=2

* The VBP leg keeps 5 uA in LP, so VBP and the lines after it charge as fast as at
* full power: three more sinks and three more diodes switch in beside the first.
XMN_BP1 XNBP VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=1
XMN_BP2 XNBP VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=1
XMN_BP3 XNBP VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=1
XMN_BP_S VBP LP XNBP VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMP_BP1 XPBP VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=2
XMP_BP2 XPBP VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=2
XMP_BP3 XPBP VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=2
XMP_BP_S VBP LPB XPBP VDD sg13_hv_pmos w=8u l=0.5u ng=1

* VSWN: MSN replica (6.5/16, one finger) at its full-current density on a triode leg of about
* one tail VDSAT
XMP_SWN VSWN VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=2
XMSWN_R VSWN VSWN XSWN VSS sg13_hv_nmos w=6.5u l=16u ng=1
XMSWN_L XSWN VSWN VSS VSS sg13_hv_nmos w=2u l=3u ng=1

* VSWP: MSP replica (11/8, two fingers as MSP's unit), body on its source as MSP's, on a
* PMOS triode leg
XMN_SWP VSWP VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=1
XMSWP_R VSWP VSWP XSWP XSWP sg13_hv_pmos w=11u l=8u ng=2
XMSWP_L XSWP VSWP VDD VDD sg13_hv_pmos w=6u l=3u ng=1

* VCN: cascode replica at the cascodes' finger size, on a 10x rppd copy of the bottom
* degeneration (3.6 kOhm, 14 squares, and its LP segment of 42) and a triode leg that
* stands in for the bottom mirror's saturation voltage; the LP switch is a 1/10 copy of
* the mirror's. In LP the triode leg is twice as long. At a quarter of its full-power
* drop the bottom mirror fell into triode with the P pair alone at ss_cold, and at the
* full drop the cascodes did at ff_hot.
* The LP segment and the second triode device sit side by side in the leg, so that one
* switch shorts both at full power. At 50/2 um the replica runs at a quarter of the
* density of a 13/2 um one, so its VGS is lower, and triode devices of 3.45 um (3 um
* with the narrow replica) hold VCN at tt in both modes.
XMP_CN VCN VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=2
XMCN_R VCN VCN XCN1 VSS sg13_hv_nmos w=50u l=2u ng=1
XRCN XCN1 XCN3 VSS rppd w=0.5u l=70u
XRCN_LP XCN3 XCN2 VSS rppd w=0.5u l=210u
XMCN_L2 XCN2 VCN XCN4 VSS sg13_hv_nmos w=1u l=3.45u ng=1
XMCN_S XCN3 LPB XCN4 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMCN_L XCN4 VCN VSS VSS sg13_hv_nmos w=1u l=3.45u ng=1

* VCP: the same for the PMOS cascodes (5.5 kOhm copy, LP segment of three times its
* squares, one switch for both LP parts), replica body on VDD as theirs; the narrower
* triode leg gives the top sources 40 mV more drain voltage, and it is twice as long in
* LP. At the cascodes' 80/2 um finger the replica's VSG is about 0.1 V lower than at
* 17/2 um, which triode devices of 2.75 um (2 um with the narrow replica) give back.
XMN_CP VCP VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=1
XMCP_R VCP VCP XCP1 VDD sg13_hv_pmos w=80u l=2u ng=1
XRCP XCP3 XCP1 VSS rppd w=0.5u l=105u
XRCP_LP XCP2 XCP3 VSS rppd w=0.5u l=315u
XMCP_L2 XCP2 VCP XCP4 VDD sg13_hv_pmos w=1.8u l=2.75u ng=1
XMCP_S XCP3 LP XCP4 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMCP_L XCP4 VCP VDD VDD sg13_hv_pmos w=1.8u l=2.75u ng=1

* power-down pull-offs and IBIAS shunt, small: they only hold lines that carry no current
XMOFF_IB IBIAS PD VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XMOFF_CN VCN PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* Slow pull-offs, L 30 um. At L 0.6 um the tail, switch and cascode gate lines jumped
* to the rails within 10 ns of the PD edge, and their gate capacitance kicked TN to
* -0.28 V, TP to VDD + 0.19 V and DN1 to VDD + 0.14 V (handover bench, ff_cold). Taking
* about 1 us, the devices on these lines still conduct while they turn off, which
* holds the nodes they drive.
XMOFF_BN VBN PD VSS VSS sg13_hv_nmos w=1u l=30u ng=1
XMOFF_SWN VSWN PD VSS VSS sg13_hv_nmos w=1u l=30u ng=1
XMOFF_BP VBP PDB VDD VDD sg13_hv_pmos w=2u l=30u ng=1
XMOFF_SWP VSWP PDB VDD VDD sg13_hv_pmos w=2u l=30u ng=1
XMOFF_CP VCP PDB VDD VDD sg13_hv_pmos w=2u l=30u ng=1
.ends rrbuf_bias
