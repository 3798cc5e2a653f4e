v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP dir=in sim_pinnumber=1}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INN dir=in sim_pinnumber=2}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out sim_pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=PD dir=in sim_pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=LP dir=in sim_pinnumber=5}
B 5 -102.5 57.5 -97.5 62.5 {name=IBIAS dir=in sim_pinnumber=6}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout sim_pinnumber=7}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=8}
T {INP} -75 -66 0 0 0.2 0.2 {}
T {INN} -75 -46 0 0 0.2 0.2 {}
T {OUT} 75 -46 0 1 0.2 0.2 {}
T {PD} -75 14 0 0 0.2 0.2 {}
T {LP} -75 34 0 0 0.2 0.2 {}
T {IBIAS} -75 54 0 0 0.2 0.2 {}
T {VDD} -15 -95 0 0 0.2 0.2 {}
T {VSS} -15 81 0 0 0.2 0.2 {}
T {@symname} -25 -10 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
