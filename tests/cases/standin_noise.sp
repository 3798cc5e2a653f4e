* rrbuf stand-in: ideal follower behind a series resistor, the only noise source
.param dut_resistance=10k

.subckt rrbuf INP INN OUT PD IBIAS VDD VSS
Rseries INP sense {dut_resistance}
Eout OUT VSS sense VSS 1
Rbias IBIAS VSS 100k
.ends rrbuf
