* rrbuf stand-in: first-order follower with its own time constant for rising and falling edges
.param dut_rise=0.1u dut_fall=0.2u dut_gate_p=-0.25 dut_gate_n=3.1
.param dut_dn2_base=0.25 dut_dp2_base=0.6 dut_node_gain=0.5

.subckt rrbuf INP INN OUT PD LP IBIAS VDD VSS
* the time constant switches where the error, and so the current, is zero
Btrack VSS state i = 1e-9*v(INP,state)/(v(INP,state) > 0 ? {dut_rise} : {dut_fall})
Cstate state VSS 1n
Eout OUT VSS state VSS 1

* internal nodes read by the step and rail figures
Bdn2 dn2 VSS v = {dut_dn2_base} + {dut_node_gain}*v(OUT,VSS)
Bdp2 dp2 VSS v = {dut_dp2_base} + {dut_node_gain}*v(OUT,VSS)
Bvgp vgp VSS v = {dut_gate_p}
Bvgn vgn VSS v = {dut_gate_n}
Rbias IBIAS VSS 100k
.ends rrbuf
