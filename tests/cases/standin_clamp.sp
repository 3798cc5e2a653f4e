* rrbuf stand-in: high-gain amplifier about mid-supply, output clamped short of each rail
.param dut_gain=10k dut_top=0.05 dut_bottom=0.08 dut_gate_p=-0.1 dut_gate_n=3.35

.subckt rrbuf INP INN OUT PD LP IBIAS VDD VSS
Bout OUT VSS v = max({dut_bottom}, min(v(VDD,VSS) - {dut_top}, 0.5*v(VDD,VSS) + {dut_gain}*v(INP,INN)))
Bvgp vgp VSS v = {dut_gate_p}
Bvgn vgn VSS v = {dut_gate_n}
Rbias IBIAS VSS 100k
.ends rrbuf
