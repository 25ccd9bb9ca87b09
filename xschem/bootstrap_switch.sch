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
T {sample buffers} 0 -660 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} -20 -560 0 0 {name=l2 sig_type=std_logic lab=sample_f}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l3 sig_type=std_logic lab=sample_b0}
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
C {devices/lab_pin.sym} 20 -450 0 0 {name=l5 sig_type=std_logic lab=sample_b0}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l6 sig_type=std_logic lab=sample_f}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MPBUF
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
C {devices/lab_pin.sym} 20 -310 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l10 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l11 sig_type=std_logic lab=sample_i0}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MNBUF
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
C {devices/lab_pin.sym} 20 -170 0 0 {name=l13 sig_type=std_logic lab=sample_i0}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l14 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPH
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=sample_i}
T {2 um up, 0.42/0.5 down: hold falls late, after the gate has charged} 60 10 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 sig_type=std_logic lab=hold0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MNH
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 20 110 0 0 {name=l21 sig_type=std_logic lab=hold0}
C {devices/lab_pin.sym} -20 140 0 0 {name=l22 sig_type=std_logic lab=sample_i}
C {devices/lab_pin.sym} 20 170 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 140 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -560 0 0 {name=CPIN model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -590 0 0 {name=l25 sig_type=std_logic lab=sample_f}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l26 sig_type=std_logic lab=vss}
T {with RIN a 3 ns low-pass, so the pin's overshoot never reaches a gate} 260 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -420 0 0 {name=CSB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -450 0 0 {name=l27 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 200 -390 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -280 0 0 {name=CSI model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -310 0 0 {name=l29 sig_type=std_logic lab=sample_i}
C {devices/lab_pin.sym} 200 -250 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CHOLD model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l31 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 200 30 0 0 {name=l32 sig_type=std_logic lab=vss}
T {CSB, CSI and CHOLD with their resistors slow every logic edge to ns, so no Miller kick passes a rail} 260 -20 0 0 0.25 0.25 {}
T {boost capacitor and its charge path} 800 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -560 0 0 {name=CBOOST model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -590 0 0 {name=l33 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 800 -530 0 0 {name=l34 sig_type=std_logic lab=boost_bot}
T {about 300 fF, over ten times the gate node} 860 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -420 0 0 {name=MCHGTOP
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
C {devices/lab_pin.sym} 820 -450 0 0 {name=l35 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l36 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 -390 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l38 sig_type=std_logic lab=boost_top}
T {on while gate is low, so no sample edge is needed} 860 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=MCHGBOT
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 820 -310 0 0 {name=l39 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l40 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -140 0 0 {name=CBOT model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l43 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 800 -110 0 0 {name=l44 sig_type=std_logic lab=vss}
T {about 350 fF: with the weak MBOT it makes boost_bot ramp to vin over tens of ns, and it holds boost_bot up while the gate charges} 860 -160 0 0 0.25 0.25 {}
T {gate drive} 1400 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -560 0 0 {name=MTOP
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
C {devices/lab_pin.sym} 1420 -590 0 0 {name=l45 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l46 sig_type=std_logic lab=gate_ctl}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l47 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1420 -560 0 0 {name=l48 sig_type=std_logic lab=boost_top}
T {lifts the gate to boost_bot + vdd. 1 um, so the gate charges over ns and boost_bot hardly dips} 1460 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 0 {name=MKICK
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1420 -450 0 0 {name=l49 sig_type=std_logic lab=gate_ctl}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l50 sig_type=std_logic lab=sample_i}
C {devices/lab_pin.sym} 1420 -390 0 0 {name=l51 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 1420 -420 0 0 {name=l52 sig_type=std_logic lab=vss}
T {starts the turn-on while boost_bot is still held at vss. 0.42/0.5 pulls gate_ctl down slowly, which kicks the gate less} 1460 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -280 0 0 {name=MCTLDN
L=4
W=0.42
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
C {devices/lab_pin.sym} 1420 -310 0 0 {name=l53 sig_type=std_logic lab=gate_ctl}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=l54 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l55 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l56 sig_type=std_logic lab=vss}
T {holds gate_ctl at boost_bot while tracking. 0.42/4, so MLIFT lifts gate_ctl to vdd at the fall} 1460 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -140 0 0 {name=MLIFT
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
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l58 sig_type=std_logic lab=sample_i}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l59 sig_type=std_logic lab=gate_ctl}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {turns MTOP off and MDIS on when sample falls} 1460 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MDIS
L=0.15
W=10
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
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l61 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l62 sig_type=std_logic lab=gate_ctl}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l63 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l64 sig_type=std_logic lab=vss}
T {discharges the gate into boost_bot. 10 um, so at ss_cold with 1.2 V in the gate keeps within vdd of boost_bot as it falls} 1460 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=MBOT
L=4
W=0.42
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
C {devices/lab_pin.sym} 1420 110 0 0 {name=l65 sig_type=std_logic lab=boost_bot}
C {devices/lab_pin.sym} 1380 140 0 0 {name=l66 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l67 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l68 sig_type=std_logic lab=vss}
T {weak on purpose: the gate rises with boost_bot slowly enough for vout to follow, and the fall draws little from vin} 1460 120 0 0 0.25 0.25 {}
T {sampling switch} 2200 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -560 0 0 {name=MSW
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
C {devices/lab_pin.sym} 2220 -590 0 0 {name=l69 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2180 -560 0 0 {name=l70 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2220 -530 0 0 {name=l71 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2220 -560 0 0 {name=l72 sig_type=std_logic lab=vss}
T {840 Ohm at 1.2 V in at ss_cold, kept narrow for charge injection} 2260 -580 0 0 0.25 0.25 {}
T {edge filters} 500 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -560 0 0 {name=RIN
L=84
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -590 0 0 {name=lrin_p sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 560 -530 0 0 {name=lrin_m sig_type=std_logic lab=sample_f}
C {devices/lab_pin.sym} 540 -560 0 0 {name=lrin_b sig_type=std_logic lab=vss}
T {about 78 kOhm} 600 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -420 0 0 {name=RSB
L=63
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -450 0 0 {name=lrsb_p sig_type=std_logic lab=sample_b0}
C {devices/lab_pin.sym} 560 -390 0 0 {name=lrsb_m sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 540 -420 0 0 {name=lrsb_b sig_type=std_logic lab=vss}
T {about 59 kOhm} 600 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -280 0 0 {name=RSI
L=63
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -310 0 0 {name=lrsi_p sig_type=std_logic lab=sample_i0}
C {devices/lab_pin.sym} 560 -250 0 0 {name=lrsi_m sig_type=std_logic lab=sample_i}
C {devices/lab_pin.sym} 540 -280 0 0 {name=lrsi_b sig_type=std_logic lab=vss}
T {about 59 kOhm} 600 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 0 0 0 {name=RHOLD
L=63
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=lrhold_p sig_type=std_logic lab=hold0}
C {devices/lab_pin.sym} 560 30 0 0 {name=lrhold_m sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 540 0 0 0 {name=lrhold_b sig_type=std_logic lab=vss}
T {about 59 kOhm: delays MCHGBOT on both edges} 600 -20 0 0 0.25 0.25 {}
