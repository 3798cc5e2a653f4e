* rrbuf stand-in: one-pole amplifier about mid-supply, gain sloped with v(INP), built-in offset
.param dut_gain=10k dut_slope=0 dut_pole=100 dut_offset=0

.subckt rrbuf INP INN OUT PD IBIAS VDD VSS
Bdrive drive VSS v = {dut_gain}*(1 + {dut_slope}*v(INP,VSS))*(v(INP,INN) + {dut_offset})
Rpole drive state 1e3
Cpole state VSS {1/(6.283185307179586*1e3*dut_pole)}
Bout OUT VSS v = 0.5*v(VDD,VSS) + v(state,VSS)
Rbias IBIAS VSS 100k
.ends rrbuf
