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
L 4 80 -40 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=s dir=in pinnumber=1}
L 4 -100 0 -80 0 {}
T {s} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=r dir=in pinnumber=2}
L 4 -100 40 -80 40 {}
T {r} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out pinnumber=3}
L 4 80 0 100 0 {}
T {q} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=qb dir=out pinnumber=4}
L 4 80 40 100 40 {}
T {qb} 75 34 0 1 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=vdd dir=inout pinnumber=5}
L 4 -20 80 -20 100 {}
T {vdd} -25 60 0 0 0.15 0.15 {}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout pinnumber=6}
L 4 20 80 20 100 {}
T {vss} 15 60 0 0 0.15 0.15 {}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} -60 120 0 0 0.2 0.2 {}
