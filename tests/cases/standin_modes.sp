* rrbuf_split stand-in: first-order follower whose time constant follows LP, kicked at each LP edge
.param dut_tau_full=0.3u dut_tau_lp=0.8u dut_tilt=0.5 dut_kick=0.1p dut_offset=0
.param dut_source=0 dut_sink=30u dut_sink_lp=8u dut_surge_source=0 dut_surge_sink=0
.param dut_gate_p=-0.3 dut_gate_n=3.2

.subckt rrbuf_split INP INN OUT PD LP IBIAS VDD VSS VDDI VSSI
Bmode mode VSS v = 0.5*(1 + tanh((v(LP,VSS) - 0.5*v(VDD,VSS))/0.05))

* The time constant is tilted with the input, longest at VDD for a positive
* dut_tilt. dut_offset moves the target at full power only.
Btau tau VSS v = ({dut_tau_full} + ({dut_tau_lp} - {dut_tau_full})*v(mode,VSS))*(1 + {dut_tilt}*(v(INP,VSS)/v(VDD,VSS) - 0.5))
Bstate VSS state i = (1p + {dut_kick})*(v(INP,VSS) + {dut_offset}*(1 - v(mode,VSS)) - v(state,VSS))/v(tau,VSS)
Cstate state VSS 1p

* each LP edge kicks the state by VDD dut_kick/(1p + dut_kick), up as LP rises
Ckick LP state {dut_kick}

Bout VSS OUT i = 100*v(state,OUT)

* stage pin currents, dut_sink at full power and dut_sink_lp in LP, with a surge
* that follows the state's distance from INP
Bsource VDDI VSS i = {dut_source} + {dut_surge_source}*abs(v(state,INP))
Bsink VDD VSSI i = {dut_sink}*(1 - v(mode,VSS)) + {dut_sink_lp}*v(mode,VSS) + {dut_surge_sink}*abs(v(state,INP))
Bvgp vgp VSS v = {dut_gate_p}
Bvgn vgn VSS v = {dut_gate_n}
Rbias IBIAS VSS 100k
.ends rrbuf_split
