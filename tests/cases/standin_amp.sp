* rrbuf stand-in: one-pole amplifier about mid-supply, gain sloped with v(INP) and inverted above dut_invert,
* built-in offset with its own value near each rail, and FB - VGN of dut_fb with INP at VDD,
* 0.2 V more per volt below
.param dut_gain=10k dut_slope=0 dut_pole=100 dut_offset=0 dut_offset_low=0 dut_offset_high=0 dut_invert=1e3
.param dut_fb=0.1

.subckt rrbuf INP INN OUT PD LP IBIAS VDD VSS
* dut_offset_low below a quarter of the supply, dut_offset_high above three quarters
Boffset offset VSS v = v(INP,VSS) < 0.25*v(VDD,VSS) ? {dut_offset_low} : (v(INP,VSS) > 0.75*v(VDD,VSS) ? {dut_offset_high} : {dut_offset})
Bsign sign VSS v = v(INP,VSS) > {dut_invert} ? -1 : 1
Bdrive drive VSS v = {dut_gain}*(1 + {dut_slope}*v(INP,VSS))*v(sign,VSS)*(v(INP,INN) + v(offset,VSS))
Rpole drive state 1e3
Cpole state VSS {1/(6.283185307179586*1e3*dut_pole)}
Bout OUT VSS v = 0.5*v(VDD,VSS) + v(state,VSS)
Rbias IBIAS VSS 100k
Bvgn VGN VSS v = 0.6
Rvgn VGN VSS 1k
Xsum INP VDD VSS standin_sum
.ends rrbuf

.subckt standin_sum INP VDD VSS
Bfb FB VSS v = 0.6 + {dut_fb} + 0.2*(v(VDD,VSS) - v(INP,VSS))
Rfb FB VSS 1k
.ends standin_sum
