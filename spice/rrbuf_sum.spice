* rrbuf_sum: folded-cascode summing stage with floating class-AB control
.subckt rrbuf_sum DN1 DN2 DP1 DP2 VGP VGN VBN VBP VCN VCP PD PDB VDD VSS

* top-source gate line: a 1/5 replica of one source, with 5x its rppd, at 10 uA
XMBS1 VBS VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=4
XMBS2 VBS VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=4
XRBS VDD SBS VSS rppd w=1u l=105u
XMBS SBS VBS VBS VDD sg13_hv_pmos w=96u l=6u ng=4

* top sources, 50 uA each: 4 Iref for one N device while slewing, plus 10 uA.
* 5.5 kOhm (0.28 V) of degeneration cuts their flicker noise and offset; the
* output PMOS's larger gate drive pays for the headroom. L 6 um for the area.
XRS1 VDD SS1 VSS rppd w=8u l=168u
XRS2 VDD SS2 VSS rppd w=8u l=168u
XMS1 DN1 VBS SS1 VDD sg13_hv_pmos w=480u l=6u ng=24
XMS2 DN2 VBS SS2 VDD sg13_hv_pmos w=480u l=6u ng=24

* PMOS cascodes, L 2 um for the gate-node impedance, wide for a low saturation voltage
XMC3 FA VCP DN1 VDD sg13_hv_pmos w=320u l=2u ng=16
XMC4 VGP VCP DN2 VDD sg13_hv_pmos w=320u l=2u ng=16

* floating current source, sized as the class-AB pair
XMFP FB VABP FA VDD sg13_hv_pmos w=60u l=1u ng=4
XMFN FA VABN FB VSS sg13_hv_nmos w=18u l=1u ng=2

* class-AB control, about half the 45 uA branch in each device at tt
XMABP VGN VABP VGP VDD sg13_hv_pmos w=60u l=1u ng=4
XMABN VGP VABN VGN VSS sg13_hv_nmos w=18u l=1u ng=2

* NMOS cascodes, wide for a low saturation voltage
XMC1 FB VCN DP1 VSS sg13_hv_nmos w=200u l=2u ng=20
XMC2 VGN VCN DP2 VSS sg13_hv_nmos w=200u l=2u ng=20

* bottom mirror, gate on the cascode drain; 30 uA to 70 uA. 3.6 kOhm is what the P
* pair leaves at VCM = 0 (70 uA) at ff_hot; 110/3.2 um puts the mirror's pole at
* 2.8 times the largest UGF (2.7 needed), so its flicker is not bought with area
XMB1 DP1 FB SB1 VSS sg13_hv_nmos w=110u l=3.2u ng=12
XMB2 DP2 FB SB2 VSS sg13_hv_nmos w=110u l=3.2u ng=12
XRB1 SB1 VSS VSS rppd w=8u l=112u
XRB2 SB2 VSS VSS rppd w=8u l=112u

* class-AB bias stacks, 10 uA each: a 1/8 output replica under a class-AB replica,
* so the output pair idles near 8 x 10 uA
XMABN_I1 VABN VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=8
XMABN_I2 VABN VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=8
XMABN_R VABN VABN XABN VSS sg13_hv_nmos w=10u l=1u ng=2
XMON_R XABN XABN VSS VSS sg13_hv_nmos w=4.5u l=0.6u ng=1
XMABP_I1 VABP VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=4
XMABP_I2 VABP VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=4
XMABP_R VABP VABP XABP VDD sg13_hv_pmos w=36u l=1u ng=4
XMOP_R XABP XABP VDD VDD sg13_hv_pmos w=5u l=0.5u ng=1

* power-down pull-offs: class-AB gates off, because VGP and VGN are pulled apart
XMOFF_AN VABN PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMOFF_AP VABP PDB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMOFF_BS VBS PDB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

* wire loads
CWFA FA VSS 20f
CWFB FB VSS 30f
CWGP VGP VSS 20f
CWGN VGN VSS 20f
CWAN VABN VSS 20f
CWAP VABP VSS 20f
CWBS VBS VSS 20f
.ends rrbuf_sum
