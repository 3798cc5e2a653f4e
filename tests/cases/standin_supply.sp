* rrbuf stand-in: ideal follower with a fixed supply current, lower in power-down
.param dut_idd=200u dut_ipd=1u dut_ibias_pd=0.3 dut_gate_p=0.5 dut_gate_n=0.5

.subckt rrbuf INP INN OUT PD IBIAS VDD VSS
Basserted asserted VSS v = 0.5*(1 + tanh((v(PD,VSS) - 0.5*v(VDD,VSS))/0.05))
Bsupply VDD VSS i = {dut_idd}*(1 - v(asserted,VSS)) + {dut_ipd}*v(asserted,VSS)
Bout OUT VSS v = v(INP,VSS)

* IBIAS sees 100 kOhm in operation and is held at dut_ibias_pd through 1 Ohm in power-down
Bbias IBIAS VSS i = (1 - v(asserted,VSS))*v(IBIAS,VSS)/1e5 + v(asserted,VSS)*(v(IBIAS,VSS) - {dut_ibias_pd})

Bvgp vgp VSS v = {dut_gate_p}
Bvgn vgn VSS v = {dut_gate_n}
.ends rrbuf
