* rrbuf stand-in: two-pole amplifier about mid-supply, gain sloped with v(INP)
.param dut_gain=10k dut_slope=0 dut_pole=100 dut_second=2meg dut_rout=0 dut_sleep_cap=0

.subckt rrbuf INP INN OUT PD LP IBIAS VDD VSS
Bawake awake VSS v = 0.5*(1 - tanh((v(PD,VSS) - 0.5*v(VDD,VSS))/0.05))
Bdrive drive VSS v = v(awake,VSS)*{dut_gain}*(1 + {dut_slope}*v(INP,VSS))*v(INP,INN)
Rpole drive first 1e3
Cpole first VSS {1/(6.283185307179586*1e3*dut_pole)}
Ecopy copy VSS first VSS 1
Rsecond copy second 1e3
Csecond second VSS {1/(6.283185307179586*1e3*dut_second)}

* With dut_rout set, OUT is driven through dut_rout and floats in power-down, and
* every copy puts dut_sleep_cap on OUT.
.if (dut_rout == 0)
Bout OUT VSS v = 0.5*v(VDD,VSS) + v(second,VSS)
.else
Bout VSS OUT i = v(awake,VSS)*(0.5*v(VDD,VSS) + v(second,VSS) - v(OUT,VSS))/{dut_rout}
Csleep OUT VSS {dut_sleep_cap}
.endif
Rbias IBIAS VSS 100k
.ends rrbuf
