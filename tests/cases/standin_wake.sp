* rrbuf_split stand-in: first-order follower that lets OUT float and discharges its state in power-down
.param dut_tau=0.5u dut_follow_pd=0 dut_source=0 dut_sink=30u dut_leak=0.5u dut_pulldown=10meg
.param dut_surge=0
.param dut_gate_p=-0.3 dut_gate_n=3.2

.subckt rrbuf_split INP INN OUT PD LP IBIAS VDD VSS VDDI VSSI
Bawake awake VSS v = {dut_follow_pd} + (1 - {dut_follow_pd})*0.5*(1 - tanh((v(PD,VSS) - 0.5*v(VDD,VSS))/0.05))
Bstate VSS state i = 1e-9*(v(awake,VSS)*v(INP,VSS) - v(state,VSS))/{dut_tau}
Cstate state VSS 1n

* 100 S drive when awake, and a weak pull-down that leaves a floating OUT just below mid-supply
Bout VSS OUT i = 100*v(awake,VSS)*v(state,OUT)
Rpulldown OUT VSS {dut_pulldown}

Bsource VDDI VSS i = {dut_source}*v(awake,VSS)
* the sink surges with the state's distance from INP
Bsink VDD VSSI i = ({dut_sink} + {dut_surge}*abs(v(state,INP)))*v(awake,VSS)
Bleak VDD VSS i = {dut_leak}*(1 - v(awake,VSS))
Bvgp vgp VSS v = {dut_gate_p}
Bvgn vgn VSS v = {dut_gate_n}
Rbias IBIAS VSS 100k
.ends rrbuf_split
