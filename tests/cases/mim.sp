* one MIM capacitor of 1000 um2 fed by an AC current, seen through a 159 MHz low-pass
Iin 0 n dc 0 ac 1
XC n 0 cap_cmim w=31.62u l=31.62u
Rdc n 0 1e12
Ebuf b 0 n 0 1
Rlp b out 1k
Clp out 0 1p

.control
set wr_singlescale
set wr_vecnames
ac dec 40 10k 100meg
let z = v(out)
wrdata mim.txt z
.endc
.end
