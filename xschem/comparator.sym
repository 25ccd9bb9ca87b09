v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in pinnumber=1}
L 4 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in pinnumber=2}
L 4 -100 40 -80 40 {}
T {inn} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=clk dir=in pinnumber=3}
L 4 -100 80 -80 80 {}
T {clk} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=out pinnumber=4}
L 4 80 0 100 0 {}
T {outp} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=outn dir=out pinnumber=5}
L 4 80 40 100 40 {}
T {outn} 75 34 0 1 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=vdd dir=inout pinnumber=6}
L 4 -20 120 -20 140 {}
T {vdd} -25 100 0 0 0.15 0.15 {}
B 5 17.5 137.5 22.5 142.5 {name=vss dir=inout pinnumber=7}
L 4 20 120 20 140 {}
T {vss} 15 100 0 0 0.15 0.15 {}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} -60 160 0 0 0.2 0.2 {}
