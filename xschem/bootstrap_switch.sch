v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vout}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
T {Bootstrapped sampling switch (after Abo and Gray). The boost capacitor charges statically while sample is low.} -400 -720 0 0 0.35 0.35 {}
T {sample inverter} 0 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MPINV
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 -590 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l2 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l3 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 20 -560 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MNINV
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 20 -450 0 0 {name=l5 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l6 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l8 sig_type=std_logic lab=vss}
T {boost capacitor and its charge path} 400 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -420 0 0 {name=CBOOST model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -450 0 0 {name=l9 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 400 -390 0 0 {name=l10 sig_type=std_logic lab=boost_bot}
T {about 300 fF, over ten times the gate node} 460 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=MCHGTOP
L=0.15
W=1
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
C {devices/lab_pin.sym} 420 -590 0 0 {name=l11 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l12 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -560 0 0 {name=l14 sig_type=std_logic lab=boost_top}
T {on while gate is low, so no sample edge is needed} 460 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=MCHGBOT
L=0.15
W=1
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
C {devices/lab_pin.sym} 420 -310 0 0 {name=l15 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l16 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l18 sig_type=std_logic lab=vss}
T {gate drive} 1000 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -560 0 0 {name=MTOP
L=0.15
W=2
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
C {devices/lab_pin.sym} 1020 -590 0 0 {name=l19 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l20 sig_type=std_logic lab=gate_ctl}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l21 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1020 -560 0 0 {name=l22 sig_type=std_logic lab=boost_top}
T {lifts the gate to vin + vdd} 1060 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -420 0 0 {name=MCTLUP
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l23 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l24 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1020 -390 0 0 {name=l25 sig_type=std_logic lab=gate_ctl}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=l26 sig_type=std_logic lab=boost_top}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -280 0 0 {name=MCTLDN
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1020 -310 0 0 {name=l27 sig_type=std_logic lab=gate_ctl}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l28 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l29 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l30 sig_type=std_logic lab=vss}
T {holds gate_ctl at boost_bot, so MTOP sees vdd at most} 1060 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -140 0 0 {name=MKICK
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l31 sig_type=std_logic lab=gate_ctl}
C {devices/lab_pin.sym} 980 -140 0 0 {name=l32 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1020 -110 0 0 {name=l33 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 1020 -140 0 0 {name=l34 sig_type=std_logic lab=vss}
T {starts the turn-on while gate is still low} 1060 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 0 {name=MBOT
L=0.15
W=1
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
C {devices/lab_pin.sym} 1420 -450 0 0 {name=l35 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l36 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1420 -390 0 0 {name=l37 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1420 -420 0 0 {name=l38 sig_type=std_logic lab=vss}
T {gate discharge} 1400 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -280 0 0 {name=MDIS1
L=0.15
W=1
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
C {devices/lab_pin.sym} 1420 -310 0 0 {name=l39 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l41 sig_type=std_logic lab=gate_dis}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l42 sig_type=std_logic lab=vss}
T {cascode: keeps MDIS2 below vdd} 1460 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -140 0 0 {name=MDIS2
L=0.15
W=1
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
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l43 sig_type=std_logic lab=gate_dis}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l44 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=l46 sig_type=std_logic lab=vss}
T {sampling switch} 1800 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -560 0 0 {name=MSW
L=0.15
W=2.2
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
C {devices/lab_pin.sym} 1820 -590 0 0 {name=l47 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1780 -560 0 0 {name=l48 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1820 -530 0 0 {name=l49 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1820 -560 0 0 {name=l50 sig_type=std_logic lab=vss}
T {840 Ohm at 1.2 V in at ss_cold, kept narrow for charge injection} 1860 -580 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 100 0 0 {name=Cw1
m=1
value=2f}
C {devices/lab_pin.sym} 0 70 0 0 {name=lw1 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 0 130 0 0 {name=lw101 sig_type=std_logic lab=vss}
C {devices/capa.sym} 150 100 0 0 {name=Cw2
m=1
value=1f}
C {devices/lab_pin.sym} 150 70 0 0 {name=lw2 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 150 130 0 0 {name=lw102 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 100 0 0 {name=Cw3
m=1
value=1f}
C {devices/lab_pin.sym} 300 70 0 0 {name=lw3 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 300 130 0 0 {name=lw103 sig_type=std_logic lab=vss}
C {devices/capa.sym} 450 100 0 0 {name=Cw4
m=1
value=0.5f}
C {devices/lab_pin.sym} 450 70 0 0 {name=lw4 sig_type=std_logic lab=gate_ctl}
C {devices/lab_pin.sym} 450 130 0 0 {name=lw104 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 100 0 0 {name=Cw5
m=1
value=1f}
C {devices/lab_pin.sym} 600 70 0 0 {name=lw5 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 600 130 0 0 {name=lw105 sig_type=std_logic lab=vss}
T {Cw1 to Cw5 are estimated wire loads, to drop once the block is drawn.} 0 170 0 0 0.25 0.25 {}
