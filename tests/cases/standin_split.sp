* rrbuf_split stand-in: amplifier about mid-supply whose stage current rises near either rail
.param dut_idle=10u dut_source=40u dut_sink=30u dut_reach=0.5

.subckt rrbuf_split INP INN OUT PD LP IBIAS VDD VSS VDDI VSSI
Bout OUT VSS v = 0.5*v(VDD,VSS) + 1e4*v(INP,INN)

* VDDI current returns through VSS and VSSI current comes from VDD, as in the real stage
Bsource VDDI VSS i = {dut_idle} + {dut_source}*max(0, {dut_reach} - v(INP,VSS))/{dut_reach}
Bsink VDD VSSI i = {dut_idle} + {dut_sink}*max(0, v(INP,VSS) - v(VDD,VSS) + {dut_reach})/{dut_reach}
Rbias IBIAS VSS 100k
.ends rrbuf_split
