* rrbuf input-referred noise of the follower at mid-supply
.include spice/rrbuf.spice

* 1 TOhm from every node to ground lets Newton find the operating point of the
* extracted core at ss_cold without ngspice's transient fallback
.options rshunt=1e12

.options sparse

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
.param lp=0
Vlp lpsrc 0 {lp*vdd}
Rlp lpsrc lp 1k

* the source resistor is kept silent so that the figure is the buffer's own
Vin insrc 0 dc {vdd/2} ac 1
Rinp insrc inp 1k noisy=0

Xdut inp out out pd lp ib vdd 0 rrbuf
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 20 10 1meg
setplot noise1
wrdata noise.txt inoise_spectrum

* 1 kHz alone with a summary, which adds every device's share of onoise to the
* plot. The spectrum run made noise1 and its integral noise2, so this is noise3.
noise v(out) vin dec 1 1k 1k 1
setplot noise3
print all > noise_devices.txt
.endc
.end
