* rrbuf_out: class-AB output pair with cascoded Miller compensation
.subckt rrbuf_out VGP VGN OUT CMP CMN PD PDB VDD VSS

* output pair, about 70 uA quiescent at tt. MOP is narrow so its 0.83 V of VSG leaves
* the top stack its degeneration; MON keeps VGN below the mirror gate FB at every
* common mode, or the floating source's NMOS takes the whole branch
XMOP OUT VGP VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4
XMON OUT VGN VSS VSS sg13_hv_nmos w=36u l=0.6u ng=6

* Miller capacitors to the cascode sources, 1.73 pF each
XCM1 CMP OUT cap_cmim w=34u l=34u
XCM2 CMN OUT cap_cmim w=34u l=34u

* Gate capacitors, 0.49 pF each. In LP the cascodes' own pole falls below the crossing
* of the loop that each Miller capacitor closes round its output device, and without
* them the follower rang at 38 MHz with the output device carrying the load.
XCGP VDD VGP cap_cmim w=18u l=18u
XCGN VGN VSS cap_cmim w=18u l=18u

* power-down: both gates off, OUT floats
XMOFFP VGP PDB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMOFFN VGN PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* wire loads
CWOUT OUT VSS 50f
CWGP VGP VSS 30f
CWGN VGN VSS 30f
.ends rrbuf_out
