* rrbuf_input stand-in: N pair gm_n x^2 and P pair gm_p (1 - x)^2, x the common mode over VDD
.param dut_gm_n=150u dut_gm_p=100u

.subckt rrbuf_input INP INN DN1 DN2 DP1 DP2 VBN VBP VSWN VSWP VDD VSS
Bx x VSS v = 0.5*(v(INP,VSS) + v(INN,VSS))/v(VDD,VSS)

* 5 uA per device, as the summing stage expects in mid-range
BN1 DN1 VSS i = 5u - 0.5*{dut_gm_n}*v(x,VSS)*v(x,VSS)*v(INP,INN)
BN2 DN2 VSS i = 5u + 0.5*{dut_gm_n}*v(x,VSS)*v(x,VSS)*v(INP,INN)
BP1 VDD DP1 i = 5u + 0.5*{dut_gm_p}*(1 - v(x,VSS))*(1 - v(x,VSS))*v(INP,INN)
BP2 VDD DP2 i = 5u - 0.5*{dut_gm_p}*(1 - v(x,VSS))*(1 - v(x,VSS))*v(INP,INN)
.ends rrbuf_input
