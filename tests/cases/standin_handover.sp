* rrbuf_split stand-in: first-order follower that floats OUT in power-down, with set stage and
* supply currents and set node levels, each chosen by the side of the rail its input is on
.param dut_tau_low=0.3u dut_tau_high=0.5u dut_stage_low=40u dut_stage_high=30u
.param dut_leak_low=0.2u dut_leak_high=0.4u dut_node=1
.param dut_awake_low=0.05 dut_awake_high=0.15 dut_asleep_low=0.08 dut_asleep_high=0.02

* Node dut_node (0 to 5: DN1, DN2, DP1, DP2, TN, TP) lies the side's excursion beyond
* its rail; every other node lies 0.3 V inside, so a reading that drops the sign sees 0.3.
.subckt standin_node NODE VDD VSS awake low index=0 top=1
Bexcursion excursion VSS v = ({dut_node} == {index}) ?
+ (v(awake,VSS)*(v(low,VSS)*{dut_awake_low} + (1 - v(low,VSS))*{dut_awake_high})
+ + (1 - v(awake,VSS))*(v(low,VSS)*{dut_asleep_low} + (1 - v(low,VSS))*{dut_asleep_high})) : -0.3
Bnode NODE VSS v = {top} ? v(VDD,VSS) + v(excursion,VSS) : -v(excursion,VSS)
.ends standin_node

* TN and TP lie inside the input stage, as in rrbuf_input
.subckt standin_input VDD VSS awake low
Xtn TN VDD VSS awake low standin_node index=4 top=0
Xtp TP VDD VSS awake low standin_node index=5 top=1
.ends standin_input

.subckt rrbuf_split INP INN OUT PD LP IBIAS VDD VSS VDDI VSSI
Bawake awake VSS v = 0.5*(1 - tanh((v(PD,VSS) - 0.5*v(VDD,VSS))/0.05))
Blow low VSS v = v(INP,VSS) < 0.5*v(VDD,VSS) ? 1 : 0

* the state runs to INP while awake and back to VSS asleep; OUT follows it at 100 S
Bstate VSS state i = 1e-9*(v(awake,VSS)*v(INP,VSS) - v(state,VSS))
+ /(v(low,VSS)*{dut_tau_low} + (1 - v(low,VSS))*{dut_tau_high})
Cstate state VSS 1n
Bout VSS OUT i = 100*v(awake,VSS)*v(state,OUT)

* awake, the P side draws its stage current from VDDI and the N side sinks it into
* VSSI; asleep, a quarter of the leakage comes through VDDI and the rest through VDD
Bsource VDDI VSS i = v(awake,VSS)*v(low,VSS)*{dut_stage_low}
+ + 0.25*(1 - v(awake,VSS))*(v(low,VSS)*{dut_leak_low} + (1 - v(low,VSS))*{dut_leak_high})
Bsink VDD VSSI i = v(awake,VSS)*(1 - v(low,VSS))*{dut_stage_high}
Bleak VDD VSS i = 0.75*(1 - v(awake,VSS))*(v(low,VSS)*{dut_leak_low} + (1 - v(low,VSS))*{dut_leak_high})

Xdn1 DN1 VDD VSS awake low standin_node index=0 top=1
Xdn2 DN2 VDD VSS awake low standin_node index=1 top=1
Xdp1 DP1 VDD VSS awake low standin_node index=2 top=0
Xdp2 DP2 VDD VSS awake low standin_node index=3 top=0
Xinput VDD VSS awake low standin_input
Rbias IBIAS VSS 100k
.ends rrbuf_split
