v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
schematic=""
spice_sym_def="* cdac is defined in xschem/cdac.spice, written by xschem/cdac.py"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 40 -100 40 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=top dir=inout}
T {top} -95 -6 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=bot[9:0] dir=inout}
T {bot[9:0]} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
T {vss} 95 14 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
