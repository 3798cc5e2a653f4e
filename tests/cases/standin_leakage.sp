* rrbuf stand-in: power-down leakage of OUT, INP and INN, each linear in its own voltage
.param dut_out_low=30n dut_out_high=-50n dut_inp_low=2n dut_inp_high=6n
.param dut_inn_low=4n dut_inn_high=1n dut_held=0 dut_offset=0

.subckt rrbuf INP INN OUT PD LP IBIAS VDD VSS
Basleep asleep VSS v = 0.5*(1 + tanh((v(PD,VSS) - 0.5*v(VDD,VSS))/0.05))

* OUT's level while awake, kept through power-down
Bheld VSS held i = 1e-6*(1 - v(asleep,VSS))*(v(OUT,VSS) - v(held,VSS))
Cheld held VSS 1p

* currents into each pin at VSS (low) and VDD (high). Asleep, OUT also draws
* dut_held siemens against its level at the PD edge; awake, it follows INP plus
* dut_offset through 100 Ohm, so a deck that leaves PD low reads mA.
Bout OUT VSS i = v(asleep,VSS)*({dut_out_low} + ({dut_out_high} - {dut_out_low})*v(OUT,VSS)/v(VDD,VSS)
+ + {dut_held}*v(OUT,held))
+ + (1 - v(asleep,VSS))*(v(OUT,INP) - {dut_offset})/100
Binp INP VSS i = {dut_inp_low} + ({dut_inp_high} - {dut_inp_low})*v(INP,VSS)/v(VDD,VSS)
Binn INN VSS i = {dut_inn_low} + ({dut_inn_high} - {dut_inn_low})*v(INN,VSS)/v(VDD,VSS)
Rbias IBIAS VSS 100k
.ends rrbuf
