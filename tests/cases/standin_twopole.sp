* rrbuf stand-in: two-pole amplifier about mid-supply, gain sloped with v(INP), times dut_lp_gain in LP
.param dut_gain=10k dut_slope=0 dut_pole=100 dut_second=2meg dut_lp_gain=1

.subckt rrbuf INP INN OUT PD LP IBIAS VDD VSS
Bmode mode VSS v = v(LP,VSS) > 0.5*v(VDD,VSS) ? {dut_lp_gain} : 1
Bdrive drive VSS v = {dut_gain}*v(mode,VSS)*(1 + {dut_slope}*v(INP,VSS))*v(INP,INN)
Rpole drive first 1e3
Cpole first VSS {1/(6.283185307179586*1e3*dut_pole)}
Ecopy copy VSS first VSS 1
Rsecond copy second 1e3
Csecond second VSS {1/(6.283185307179586*1e3*dut_second)}
Bout OUT VSS v = 0.5*v(VDD,VSS) + v(second,VSS)
Rbias IBIAS VSS 100k
.ends rrbuf
