* rrbuf_bias stand-in: VBN and VBP servoed so that a copy of each load, at the bench's
* drain voltage, carries its factor times the unit current that IBIAS asks for
.param dut_n=1 dut_p=1 dut_n_lp=1 dut_p_lp=1
.param dut_vcn=1.2 dut_vcp=1.5 dut_vswn=1.1 dut_vswp=1.9
.options reltol=1e-5

.subckt rrbuf_bias IBIAS PD LP PDB LPB VBN VBP VCN VCP VSWN VSWP VDD VSS
Vin IBIAS xin 0
Rin xin VSS 100k
Bmode mode VSS v = v(LP,VSS) > 0.5*v(VDD,VSS) ? 1 : 0

* The error current into 1 TOhm drives each gate line through a tanh between the
* rails, which keeps Newton away from gate voltages far outside them; the loop gain
* is near 5e7 against the copy's gm.
XMNC xdn VBN VSS VSS sg13_hv_nmos w=40u l=4u ng=1
Vdn xdn VSS {vds_n}
Bgn VSS xgn i = i(Vin)*(v(mode) > 0.5 ? 0.25*{dut_n_lp} : {dut_n}) + i(Vdn)
Rgn xgn VSS 1t
Bn VBN VSS v = 0.5*v(VDD,VSS)*(1 + tanh(v(xgn,VSS)))
XMPC xdp VBP VDD VDD sg13_hv_pmos w=80u l=4u ng=2
Vdp xdp VSS {vdd - vsd_p}
Bgp xgp VSS i = i(Vin)*(v(mode) > 0.5 ? 0.25*{dut_p_lp} : {dut_p}) - i(Vdp)
Rgp xgp VSS 1t
Bp VBP VSS v = 0.5*v(VDD,VSS)*(1 + tanh(v(xgp,VSS)))

* cascode and switch lines, 0.1 V lower in LP
Vcn VCN VSS {dut_vcn}
Vcp VCP VSS {dut_vcp}
Bswn VSWN VSS v = {dut_vswn} - 0.1*v(mode)
Bswp VSWP VSS v = {dut_vswp} - 0.1*v(mode)
Rpdb PDB VSS 1meg
Rlpb LPB VSS 1meg
.ends rrbuf_bias
