* rrbuf_bias unit currents into a copy of each line's unit, full power and LP
.csparam vsup={vdd}

* The loads' drains sit where the buffer holds its tails at mid-supply at tt
* (TN 0.58 V, VDD - TP 0.68 V, schematic follower).
.param vds_n=0.6 vsd_p=0.7

Vdd vdd 0 {vdd}
.include benches/bias.inc
Vref ib ibias 0
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vlp lpsrc 0 0
Rlp lpsrc lp 1k

Xdut ibias pd lp pdb lpb vbn vbp vcn vcp vswn vswp vdd 0 rrbuf_bias

* an NMOS 40/4 unit on VBN and a PMOS 80/4 unit on VBP
XMN dn vbn 0 0 sg13_hv_nmos w=40u l=4u ng=1
Vdn dn 0 {vds_n}
XMP dp vbp vdd vdd sg13_hv_pmos w=80u l=4u ng=2
Vdp dp 0 {vdd - vsd_p}

.control
set wr_singlescale
set wr_vecnames
dc vlp 0 $&vsup $&vsup
let lp = v(lp)
let iref = i(vref)
let unit_n = -i(vdn)
let unit_p = i(vdp)
let vcn = v(vcn)
let vcp = v(vcp)
let vswn = v(vswn)
let vswp = v(vswp)
wrdata bias.txt lp iref unit_n unit_p vcn vcp vswn vswp
.endc
.end
