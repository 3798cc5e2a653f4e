* rrbuf follower kicked by the ADC's sampling capacitor
.include spice/rrbuf.spice

.options rshunt=1e12

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
.param lp=0
Vlp lpsrc 0 {lp*vdd}
Rlp lpsrc lp 1k

* 0.3 V, VDD - 0.3 V from 5 us, VDD/2 from 11 us
Vin insrc 0 pwl(0 0.3 5u 0.3 5.01u {vdd-0.3} 11u {vdd-0.3} 11.01u {vdd/2})
Rinp insrc inp 1k

Xdut inp out out pd lp ib vdd 0 rrbuf
.include benches/load.inc

* Sampling capacitors, each held at a rail by its precharge switch until 1 ns before
* its sampling switch closes: from VDD onto OUT at 0.3 V at 2.5 us, from VSS onto OUT
* at VDD - 0.3 V at 8 us, then from VDD and from VSS onto OUT at VDD/2 at 13.5 us and
* 16 us. 50 Ohm switches with 1 ns edges.
.model sampling sw vt=0.5 vh=0.1 ron=50 roff=1e12
Chigh hold_high 0 10p
Clow hold_low 0 10p
Cmid_high hold_mid_high 0 10p
Cmid_low hold_mid_low 0 10p
Shigh out hold_high sample_high 0 sampling
Slow out hold_low sample_low 0 sampling
Smid_high out hold_mid_high sample_mid_high 0 sampling
Smid_low out hold_mid_low sample_mid_low 0 sampling
Sprecharge_high hold_high vdd precharge_high 0 sampling
Sprecharge_low hold_low 0 precharge_low 0 sampling
Sprecharge_mid_high hold_mid_high vdd precharge_mid_high 0 sampling
Sprecharge_mid_low hold_mid_low 0 precharge_mid_low 0 sampling
Vsample_high sample_high 0 pwl(0 0 2.5u 0 2.501u 1 4.5u 1 4.501u 0)
Vsample_low sample_low 0 pwl(0 0 8u 0 8.001u 1 10.5u 1 10.501u 0)
Vsample_mid_high sample_mid_high 0 pwl(0 0 13.5u 0 13.501u 1 15.5u 1 15.501u 0)
Vsample_mid_low sample_mid_low 0 pwl(0 0 16u 0 16.001u 1)
Vprecharge_high precharge_high 0 pwl(0 1 2.498u 1 2.499u 0)
Vprecharge_low precharge_low 0 pwl(0 1 7.998u 1 7.999u 0)
Vprecharge_mid_high precharge_mid_high 0 pwl(0 1 13.498u 1 13.499u 0)
Vprecharge_mid_low precharge_mid_low 0 pwl(0 1 15.998u 1 15.999u 0)

.control
set wr_singlescale
set wr_vecnames
tran 2n 18.5u
wrdata kick.txt v(inp) v(out)
.endc
.end
