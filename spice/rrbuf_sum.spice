* rrbuf_sum: folded-cascode summing stage with floating class-AB control
.subckt rrbuf_sum DN1 DN2 DP1 DP2 VGP VGN VBN VBP VCN VCP PD PDB LP LPB VDD VSS

* top-source gate line: a 1/5 replica of one source, with 5x its rppd, at 10 uA
XMBS1 VBS VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=1
XMBS2 VBS VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=1
XRBS_LP VDD XBS VSS rppd w=1u l=77.8u b=3
XMBS_S XBS LP VDD VDD sg13_hv_pmos w=8u l=0.5u ng=1
XRBS XBS SBS VSS rppd w=1u l=105u
XMBS SBS VBS VBS VDD sg13_hv_pmos w=64u l=4u ng=1

* top sources, 50 uA each: 4 Iref for one N device while slewing, plus 10 uA.
* 5.5 kOhm (0.28 V) of degeneration cuts their flicker noise and offset; the
* output PMOS's larger gate drive pays for the headroom. L 4 um keeps the gate
* line's load small enough for the wake-up at a quarter current.
XRS1_LP VDD XS1 VSS rppd w=4u l=80.99u b=2
XRS2_LP VDD XS2 VSS rppd w=4u l=80.99u b=2
XMS1_S XS1 LP VDD VDD sg13_hv_pmos w=40u l=0.5u ng=1
XMS2_S XS2 LP VDD VDD sg13_hv_pmos w=40u l=0.5u ng=1
XRS1A XS1 XS1M VSS rppd w=8u l=84u
XRS1B XS1M SS1 VSS rppd w=8u l=84u
XRS2A XS2 XS2M VSS rppd w=8u l=84u
XRS2B XS2M SS2 VSS rppd w=8u l=84u
XMS1 DN1 VBS SS1 VDD sg13_hv_pmos w=320u l=4u ng=5
XMS2 DN2 VBS SS2 VDD sg13_hv_pmos w=320u l=4u ng=5

* PMOS cascodes, L 2 um for the gate-node impedance, wide for a low saturation voltage
XMC3 FA VCP DN1 VDD sg13_hv_pmos w=320u l=2u ng=4
XMC4 VGP VCP DN2 VDD sg13_hv_pmos w=320u l=2u ng=4

* floating current source, sized as the class-AB pair
XMFP FB VABP FA VDD sg13_hv_pmos w=60u l=1u ng=1
XMFN FA VABN FB VSS sg13_hv_nmos w=18u l=1u ng=1

* class-AB control, about half the 45 uA branch in each device at tt
XMABP VGN VABP VGP VDD sg13_hv_pmos w=60u l=1u ng=1
XMABN XAB VABN VGN VSS sg13_hv_nmos w=18u l=1u ng=1

* Cascode on the class-AB NMOS. Across the whole VGP - VGN (2.2 V at 3.6 V) its
* avalanche current to the substrate falls as VGN rises, a negative conductance on
* the summing node that inverted the low-frequency gain at the fast corners.
XMABN_C VGP VABC XAB VSS sg13_hv_nmos w=18u l=1u ng=1

* cascode gate, three NMOS diodes on one unit; at a low supply the unit runs out of
* headroom and VABC sits near VDD, where the cascode is a closed switch
XMABC_I VABC VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=2
XMABC_R1 VABC VABC XABC1 VSS sg13_hv_nmos w=18u l=1u ng=1
XMABC_R2 XABC1 XABC1 XABC2 VSS sg13_hv_nmos w=18u l=1u ng=1
XMABC_R3 XABC2 XABC2 XABC3 VSS sg13_hv_nmos w=18u l=1u ng=1
XMABC_S XABC3 PDB VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1

* NMOS cascodes, wide for a low saturation voltage
XMC1 FB VCN DP1 VSS sg13_hv_nmos w=200u l=2u ng=4
XMC2 VGN VCN DP2 VSS sg13_hv_nmos w=200u l=2u ng=4

* bottom mirror, gate on the cascode drain; 30 uA to 70 uA. 3.6 kOhm is what the P
* pair leaves at VCM = 0 (70 uA) at ff_hot; 110/3.2 um puts the mirror's pole at
* 2.8 times the largest UGF (2.7 needed), so its flicker is not bought with area
XMB1 DP1 FB SB1 VSS sg13_hv_nmos w=110u l=3.2u ng=4
XMB2 DP2 FB SB2 VSS sg13_hv_nmos w=110u l=3.2u ng=4
XRB1 SB1 XB1 VSS rppd w=8u l=112u
XRB2 SB2 XB2 VSS rppd w=8u l=112u

* LP segments of three times the squares, shorted at full power. At a quarter current
* they keep the degeneration drops, so FB stays above VGN near VDD.
XRB1_LP XB1 VSS VSS rppd w=4u l=81.74u b=1
XRB2_LP XB2 VSS VSS rppd w=4u l=81.74u b=1
XMB1_S XB1 LPB VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1
XMB2_S XB2 LPB VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1

* class-AB bias stacks, 10 uA each: a 1/8 output replica under a class-AB replica,
* so the output pair idles near 8 x 10 uA
XMABN_I1 VABN VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=2
XMABN_I2 VABN VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=2
XMABN_R VABN VABN XABN VSS sg13_hv_nmos w=10u l=1u ng=1
XMON_R XABN XABN VSS VSS sg13_hv_nmos w=4.5u l=0.6u ng=1
XMABP_I1 VABP VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=1
XMABP_I2 VABP VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=1
XMABP_R VABP VABP XABP VDD sg13_hv_pmos w=36u l=1u ng=1
XMOP_R XABP XABP VDD VDD sg13_hv_pmos w=5u l=0.5u ng=1

* power-down pull-offs: class-AB gates off, because VGP and VGN are pulled apart
XMOFF_AN VABN PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMOFF_AP VABP PDB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
* L 30 um as the slow pull-offs in rrbuf_bias, so the top sources turn off without
* kicking DN1 and DN2 past VDD
XMOFF_BS VBS PDB VDD VDD sg13_hv_pmos w=2u l=30u ng=1

* The cascode gate goes to VDD in power-down, with its diodes cut off at their foot, so
* no terminal pair of the class-AB NMOS and its cascode sees more than VDD - VT.
XMOFF_AC VABC PDB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

* In power-down the folding nodes are held at the rails. Left floating, the Miller
* capacitors kick them past a rail when another buffer moves the shared output.
XMPD_N1 DN1 PDDB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMPD_N2 DN2 PDDB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMPD_P1 DP1 PDD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMPD_P2 DP2 PDD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* Late release of the folding-node holds. On a wake-up the shared node can still be
* moving while no bias line is up, and released at the PD edge DN2 was kicked to
* VDD + 0.45 V. PDD falls only once VBN is up, through a starved inverter (a 10/4 um
* unit on VBN, 1.25 uA) into 0.22 pF, about 0.5 us at full power. It rises at once
* on the PD edge, so the holds engage as fast as before.
XMDL_P PDD PDB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMDL_N PDD PDB XDL VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMDL_I XDL VBN VSS VSS sg13_hv_nmos w=10u l=4u ng=1
XCDL PDD VSS cap_cmim w=12u l=12u
XMDLB_P PDDB PDD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMDLB_N PDDB PDD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

.ends rrbuf_sum
