* rrbuf_out stand-in: OUT held, set supply-pin currents before and after 31 us, gates left to the summing stage
.param dut_supply=60u dut_supply_lp=15u dut_out=0

.subckt rrbuf_out VGP VGN OUT CMP CMN PD PDB VDD VSS
* LP figures from 31 us, 1 us after the bench raises LP
Bmode mode VSS v = 0.5*(1 + tanh((time - 31u)/0.1u))

* The supply pin's current flows into OUT, where the hold takes it to the ground
* pin, so the ground pin carries it less what the load takes.
Bsupply VDD OUT i = {dut_supply}*(1 - v(mode,VSS)) + {dut_supply_lp}*v(mode,VSS)
Bout OUT VSS v = 0.5*v(VDD,VSS) + {dut_out}

* The gates take no current, so the summing stage's drive reaches neither pin.
Cgp VGP VSS 0.5p
Cgn VGN VSS 0.5p
.ends rrbuf_out
