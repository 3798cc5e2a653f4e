* ADC load: 10 pF in parallel with 10 kOhm to mid-supply
Cl out 0 10p
Rl out mid 10k
Vmid mid 0 {vdd/2}
