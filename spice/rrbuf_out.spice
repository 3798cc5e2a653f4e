* rrbuf_out: class-AB output pair with cascoded Miller compensation
.subckt rrbuf_out VGP VGN OUT CMP CMN PD PDB VDD VSS

* output pair, about 70 uA quiescent at tt. MOP is narrow so its 0.83 V of VSG leaves
* the top stack its degeneration; MON keeps VGN below the mirror gate FB at every
* common mode, or the floating source's NMOS takes the whole branch. Eight fingers
* each, the 5/0.5 um and 4.5/0.6 um units that the class-AB replicas copy.
XMOP OUT VGP VDD VDD sg13_hv_pmos w=40u l=0.5u ng=8
XMON OUT VGN VSS VSS sg13_hv_nmos w=36u l=0.6u ng=8

* Miller capacitors to the cascode sources, 1.73 pF each as two 24.03 um units, the
* area and perimeter of one 34 x 34 um plate within 0.1 % (the generator draws 30 um
* a side at most)
XCM1A CMP OUT cap_cmim w=24.03u l=24.03u
XCM1B CMP OUT cap_cmim w=24.03u l=24.03u
XCM2A CMN OUT cap_cmim w=24.03u l=24.03u
XCM2B CMN OUT cap_cmim w=24.03u l=24.03u

* Gate capacitors, 0.49 pF each. In LP the cascodes' own pole falls below the crossing
* of the loop that each Miller capacitor closes round its output device, and without
* them the follower rang at 38 MHz with the output device carrying the load.
XCGP VDD VGP cap_cmim w=18u l=18u
XCGN VGN VSS cap_cmim w=18u l=18u

* power-down: both gates off, OUT floats
XMOFFP VGP PDB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMOFFN VGN PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
.ends rrbuf_out
