* bench bias: 5 uA from a PMOS mirror on its own copy of the supply
Vddb vddb 0 {vdd}
Iref bref 0 5u
XMB1 bref bref vddb vddb sg13_hv_pmos w=20u l=10u ng=2
XMB2 ib bref vddb vddb sg13_hv_pmos w=20u l=10u ng=2
