v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {NOR latch: s sets q, r resets it, s = r = 0 holds.} -40 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -500 0 0 {name=p1 lab=s}
C {devices/ipin.sym} -300 -460 0 0 {name=p2 lab=r}
C {devices/opin.sym} -300 -420 0 0 {name=p3 lab=q}
C {devices/opin.sym} -300 -380 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -300 -340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MA1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MA2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=node_a}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MA3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l9 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l10 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MA4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l13 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MB1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l18 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l19 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MB2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l21 sig_type=std_logic lab=node_b}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l22 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l23 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=MB3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l25 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l26 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MB4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l29 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l30 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l32 sig_type=std_logic lab=vss}
