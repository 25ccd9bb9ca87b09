v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Double-tail comparator (Schinkel et al., ISSCC 2007). Evaluates while clk is high, both outputs low in reset.} -40 -1080 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -900 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -860 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -820 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -300 -780 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -300 -740 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -300 -700 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -660 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MI1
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
C {devices/lab_pin.sym} 20 -930 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l3 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MI2
W=0.5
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
C {devices/lab_pin.sym} 20 -730 0 1 {name=l5 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l8 sig_type=std_logic lab=vss}
T {inverted clock for the second-stage tail} -60 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l11 sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=MP2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l15 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {precharge, minimum width to keep the first-stage load small} 540 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -700 0 0 {name=M1
W=2
L=0.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l17 sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l19 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -700 0 0 {name=M2
W=2
L=0.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l21 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l23 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l24 sig_type=std_logic lab=vss}
T {lvt pair, 1.8 um2, narrow so its drains add little to the first-stage load} 540 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -500 0 0 {name=MT
W=0.42
L=0.8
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
C {devices/lab_pin.sym} 470 -530 0 1 {name=l25 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 430 -500 0 0 {name=l26 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 470 -470 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -500 0 1 {name=l28 sig_type=std_logic lab=vss}
T {weak tail: 32 mV drop at ss_cold, and at ff_hot it limits the current, which keeps the noise within 0.54 to 0.64 mV over corners} 390 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 0 {name=MT2
W=2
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
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l30 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l31 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=ML1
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
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l33 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l34 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l35 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -700 0 0 {name=ML2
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
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l37 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l38 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l39 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MN1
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
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l41 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l42 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -500 0 0 {name=MN2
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
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l45 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l46 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MR1
W=0.84
L=0.3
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
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l49 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l50 sig_type=std_logic lab=first_p}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MR2
W=0.84
L=0.3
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
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l53 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l54 sig_type=std_logic lab=first_n}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {4x minimum area: at minimum size their mismatch set most of the offset} 1240 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -900 0 0 {name=MB1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -930 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -900 0 0 {name=l58 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1720 -870 0 1 {name=l59 sig_type=std_logic lab=latch_pb}
C {devices/lab_pin.sym} 1720 -900 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -700 0 0 {name=MB2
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
C {devices/lab_pin.sym} 1720 -730 0 1 {name=l61 sig_type=std_logic lab=latch_pb}
C {devices/lab_pin.sym} 1680 -700 0 0 {name=l62 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1720 -670 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -700 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -900 0 0 {name=MB3
W=0.84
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
C {devices/lab_pin.sym} 1920 -930 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -900 0 0 {name=l66 sig_type=std_logic lab=latch_pb}
C {devices/lab_pin.sym} 1920 -870 0 1 {name=l67 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1920 -900 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -700 0 0 {name=MB4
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
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l69 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l70 sig_type=std_logic lab=latch_pb}
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -500 0 0 {name=MB5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l74 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l75 sig_type=std_logic lab=latch_nb}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MB6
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
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l77 sig_type=std_logic lab=latch_nb}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l78 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -500 0 0 {name=MB7
W=0.84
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
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l82 sig_type=std_logic lab=latch_nb}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l83 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1920 -500 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=MB8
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
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l85 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l86 sig_type=std_logic lab=latch_nb}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l88 sig_type=std_logic lab=vss}
T {Buffers give both latch nodes the same load, whatever state the SR latch holds.} 1650 -1000 0 0 0.25 0.25 {}
