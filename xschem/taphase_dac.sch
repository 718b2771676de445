v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {taphase_dac} 0 -1000 0 0 0.6 0.6 {}
T {I(nbias) = iref * (112 + code) / 176} 0 -940 0 0 0.35 0.35 {}
C {iopin.sym} 0 -860 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -830 0 0 {name=p2 lab=vssa}
C {ipin.sym} 0 -800 0 0 {name=p3 lab=iref}
C {ipin.sym} 0 -770 0 0 {name=p4 lab=code[6:0]}
C {opin.sym} 0 -740 0 0 {name=p5 lab=nbias}
C {opin.sym} 0 -710 0 0 {name=p6 lab=bias_comp}
C {opin.sym} 0 -680 0 0 {name=p7 lab=sbias}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MNI[3:0]
L=4
W=8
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
C {lab_pin.sym} 120 -430 0 1 {name=l8 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 -370 0 1 {name=l9 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 -400 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 -400 0 1 {name=l11 sig_type=std_logic lab=vssa}
T {4 units: iref input diode, L=4: low CLM error} 40 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MNB
L=4
W=8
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
C {lab_pin.sym} 520 -430 0 1 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 -370 0 1 {name=l13 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 480 -400 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 520 -400 0 1 {name=l15 sig_type=std_logic lab=vssa}
T {1 unit: iref/4 to PMOS unit diode} 440 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MNA[1:0]
L=4
W=8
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
C {lab_pin.sym} 920 -430 0 1 {name=l16 sig_type=std_logic lab=pa}
C {lab_pin.sym} 920 -370 0 1 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 -400 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 -400 0 1 {name=l19 sig_type=std_logic lab=vssa}
T {2 units: iref/2 to copy diode} 840 -355 0 0 0.25 0.25 {}
C {capa.sym} -100 -400 0 0 {name=cw_iref
m=1
value=20f}
C {lab_pin.sym} -100 -430 0 1 {name=l20 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 -370 0 1 {name=l21 sig_type=std_logic lab=vssa}
T {estimated wire load} -160 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=MPR[43:0]
L=12
W=0.42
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
C {lab_pin.sym} 520 -730 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 -670 0 1 {name=l23 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 -700 0 0 {name=l24 sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 -700 0 1 {name=l25 sig_type=std_logic lab=vdda}
T {44 units: same cell as array, sets iref/176} 440 -655 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=MPA
L=2
W=16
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
C {lab_pin.sym} 920 -730 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 -670 0 1 {name=l27 sig_type=std_logic lab=pa}
C {lab_pin.sym} 880 -700 0 0 {name=l28 sig_type=std_logic lab=pa}
C {lab_pin.sym} 920 -700 0 1 {name=l29 sig_type=std_logic lab=vdda}
T {L=2: copy accuracy, 5 uA} 840 -655 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -700 0 0 {name=MPC[1:0]
L=2
W=16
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
C {lab_pin.sym} 1320 -730 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 -670 0 1 {name=l31 sig_type=std_logic lab=bias_comp}
C {lab_pin.sym} 1280 -700 0 0 {name=l32 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1320 -700 0 1 {name=l33 sig_type=std_logic lab=vdda}
T {2 x MPA: 10 uA to bias_comp} 1240 -655 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -700 0 0 {name=MPS[1:0]
L=2
W=16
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
C {lab_pin.sym} 1720 -730 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1720 -670 0 1 {name=l35 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 1680 -700 0 0 {name=l36 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1720 -700 0 1 {name=l37 sig_type=std_logic lab=vdda}
T {2 x MPA: 10 uA to sbias} 1640 -655 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=MNC
L=1
W=4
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
C {lab_pin.sym} 1320 -430 0 1 {name=l38 sig_type=std_logic lab=bias_comp}
C {lab_pin.sym} 1320 -370 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1280 -400 0 0 {name=l40 sig_type=std_logic lab=bias_comp}
C {lab_pin.sym} 1320 -400 0 1 {name=l41 sig_type=std_logic lab=vssa}
T {W=4 L=1: comparator tail reference} 1240 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -400 0 0 {name=MNS
L=1
W=4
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
C {lab_pin.sym} 1720 -430 0 1 {name=l42 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 1720 -370 0 1 {name=l43 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1680 -400 0 0 {name=l44 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 1720 -400 0 1 {name=l45 sig_type=std_logic lab=vssa}
T {W=4 L=1: sensor tail reference} 1640 -355 0 0 0.25 0.25 {}
C {capa.sym} 1500 -150 0 0 {name=cw_bias_comp
m=1
value=30f}
C {lab_pin.sym} 1500 -180 0 1 {name=l46 sig_type=std_logic lab=bias_comp}
C {lab_pin.sym} 1500 -120 0 1 {name=l47 sig_type=std_logic lab=vssa}
T {estimated wire load} 1440 -105 0 0 0.25 0.25 {}
C {capa.sym} 1900 -150 0 0 {name=cw_sbias
m=1
value=50f}
C {lab_pin.sym} 1900 -180 0 1 {name=l48 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 1900 -120 0 1 {name=l49 sig_type=std_logic lab=vssa}
T {estimated wire load} 1840 -105 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MIP1[6:0]
L=0.15
W=0.42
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
C {lab_pin.sym} 120 170 0 1 {name=l50 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 230 0 1 {name=l51 sig_type=std_logic lab=cb[6:0]}
C {lab_pin.sym} 80 200 0 0 {name=l52 sig_type=std_logic lab=code[6:0]}
C {lab_pin.sym} 120 200 0 1 {name=l53 sig_type=std_logic lab=vdda}
T {minimum: static switch drive} 40 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MIN1[6:0]
L=0.15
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
C {lab_pin.sym} 120 370 0 1 {name=l54 sig_type=std_logic lab=cb[6:0]}
C {lab_pin.sym} 120 430 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 400 0 0 {name=l56 sig_type=std_logic lab=code[6:0]}
C {lab_pin.sym} 120 400 0 1 {name=l57 sig_type=std_logic lab=vssa}
T {minimum: static switch drive} 40 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MIP2[6:0]
L=0.15
W=0.42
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
C {lab_pin.sym} 520 170 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 230 0 1 {name=l59 sig_type=std_logic lab=cp[6:0]}
C {lab_pin.sym} 480 200 0 0 {name=l60 sig_type=std_logic lab=cb[6:0]}
C {lab_pin.sym} 520 200 0 1 {name=l61 sig_type=std_logic lab=vdda}
T {minimum: static switch drive} 440 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MIN2[6:0]
L=0.15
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
C {lab_pin.sym} 520 370 0 1 {name=l62 sig_type=std_logic lab=cp[6:0]}
C {lab_pin.sym} 520 430 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 480 400 0 0 {name=l64 sig_type=std_logic lab=cb[6:0]}
C {lab_pin.sym} 520 400 0 1 {name=l65 sig_type=std_logic lab=vssa}
T {minimum: static switch drive} 440 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MC0
L=12
W=0.42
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
C {lab_pin.sym} 1020 670 0 1 {name=l66 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 730 0 1 {name=l67 sig_type=std_logic lab=x0}
C {lab_pin.sym} 980 700 0 0 {name=l68 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1020 700 0 1 {name=l69 sig_type=std_logic lab=vdda}
T {bit 0: 1 unit, L=12: matching} 940 745 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 950 0 0 {name=MSO0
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
C {lab_pin.sym} 920 920 0 1 {name=l70 sig_type=std_logic lab=x0}
C {lab_pin.sym} 920 980 0 1 {name=l71 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 880 950 0 0 {name=l72 sig_type=std_logic lab=cb[0]}
C {lab_pin.sym} 920 950 0 1 {name=l73 sig_type=std_logic lab=vdda}
T {W=1: smallest switch used} 840 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 950 0 0 {name=MSD0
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
C {lab_pin.sym} 1120 920 0 1 {name=l74 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1120 980 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1080 950 0 0 {name=l76 sig_type=std_logic lab=cp[0]}
C {lab_pin.sym} 1120 950 0 1 {name=l77 sig_type=std_logic lab=vdda}
T {dump, same as MSO0} 1040 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 700 0 0 {name=MC1[1:0]
L=12
W=0.42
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
C {lab_pin.sym} 1470 670 0 1 {name=l78 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1470 730 0 1 {name=l79 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1430 700 0 0 {name=l80 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1470 700 0 1 {name=l81 sig_type=std_logic lab=vdda}
T {bit 1: 2 units, L=12: matching} 1390 745 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 950 0 0 {name=MSO1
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
C {lab_pin.sym} 1370 920 0 1 {name=l82 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1370 980 0 1 {name=l83 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1330 950 0 0 {name=l84 sig_type=std_logic lab=cb[1]}
C {lab_pin.sym} 1370 950 0 1 {name=l85 sig_type=std_logic lab=vdda}
T {W=1: smallest switch used} 1290 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 950 0 0 {name=MSD1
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
C {lab_pin.sym} 1570 920 0 1 {name=l86 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1570 980 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1530 950 0 0 {name=l88 sig_type=std_logic lab=cp[1]}
C {lab_pin.sym} 1570 950 0 1 {name=l89 sig_type=std_logic lab=vdda}
T {dump, same as MSO1} 1490 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 700 0 0 {name=MC2[3:0]
L=12
W=0.42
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
C {lab_pin.sym} 1920 670 0 1 {name=l90 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1920 730 0 1 {name=l91 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1880 700 0 0 {name=l92 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1920 700 0 1 {name=l93 sig_type=std_logic lab=vdda}
T {bit 2: 4 units, L=12: matching} 1840 745 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 950 0 0 {name=MSO2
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
C {lab_pin.sym} 1820 920 0 1 {name=l94 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1820 980 0 1 {name=l95 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1780 950 0 0 {name=l96 sig_type=std_logic lab=cb[2]}
C {lab_pin.sym} 1820 950 0 1 {name=l97 sig_type=std_logic lab=vdda}
T {W=1: smallest switch used} 1740 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 950 0 0 {name=MSD2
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
C {lab_pin.sym} 2020 920 0 1 {name=l98 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2020 980 0 1 {name=l99 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1980 950 0 0 {name=l100 sig_type=std_logic lab=cp[2]}
C {lab_pin.sym} 2020 950 0 1 {name=l101 sig_type=std_logic lab=vdda}
T {dump, same as MSO2} 1940 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 700 0 0 {name=MC3[7:0]
L=12
W=0.42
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
C {lab_pin.sym} 2370 670 0 1 {name=l102 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2370 730 0 1 {name=l103 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2330 700 0 0 {name=l104 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2370 700 0 1 {name=l105 sig_type=std_logic lab=vdda}
T {bit 3: 8 units, L=12: matching} 2290 745 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 950 0 0 {name=MSO3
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
C {lab_pin.sym} 2270 920 0 1 {name=l106 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2270 980 0 1 {name=l107 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2230 950 0 0 {name=l108 sig_type=std_logic lab=cb[3]}
C {lab_pin.sym} 2270 950 0 1 {name=l109 sig_type=std_logic lab=vdda}
T {W=1: on-switch at ~8 units/um} 2190 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 950 0 0 {name=MSD3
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
C {lab_pin.sym} 2470 920 0 1 {name=l110 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2470 980 0 1 {name=l111 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2430 950 0 0 {name=l112 sig_type=std_logic lab=cp[3]}
C {lab_pin.sym} 2470 950 0 1 {name=l113 sig_type=std_logic lab=vdda}
T {dump, same as MSO3} 2390 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 700 0 0 {name=MC4[15:0]
L=12
W=0.42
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
C {lab_pin.sym} 2820 670 0 1 {name=l114 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 730 0 1 {name=l115 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2780 700 0 0 {name=l116 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2820 700 0 1 {name=l117 sig_type=std_logic lab=vdda}
T {bit 4: 16 units, L=12: matching} 2740 745 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 950 0 0 {name=MSO4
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
C {lab_pin.sym} 2720 920 0 1 {name=l118 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2720 980 0 1 {name=l119 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2680 950 0 0 {name=l120 sig_type=std_logic lab=cb[4]}
C {lab_pin.sym} 2720 950 0 1 {name=l121 sig_type=std_logic lab=vdda}
T {W=2: on-switch at ~8 units/um} 2640 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 950 0 0 {name=MSD4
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
C {lab_pin.sym} 2920 920 0 1 {name=l122 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2920 980 0 1 {name=l123 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2880 950 0 0 {name=l124 sig_type=std_logic lab=cp[4]}
C {lab_pin.sym} 2920 950 0 1 {name=l125 sig_type=std_logic lab=vdda}
T {dump, same as MSO4} 2840 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3250 700 0 0 {name=MC5[31:0]
L=12
W=0.42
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
C {lab_pin.sym} 3270 670 0 1 {name=l126 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3270 730 0 1 {name=l127 sig_type=std_logic lab=x5}
C {lab_pin.sym} 3230 700 0 0 {name=l128 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3270 700 0 1 {name=l129 sig_type=std_logic lab=vdda}
T {bit 5: 32 units, L=12: matching} 3190 745 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3150 950 0 0 {name=MSO5
L=0.15
W=4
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
C {lab_pin.sym} 3170 920 0 1 {name=l130 sig_type=std_logic lab=x5}
C {lab_pin.sym} 3170 980 0 1 {name=l131 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3130 950 0 0 {name=l132 sig_type=std_logic lab=cb[5]}
C {lab_pin.sym} 3170 950 0 1 {name=l133 sig_type=std_logic lab=vdda}
T {W=4: on-switch at ~8 units/um} 3090 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3350 950 0 0 {name=MSD5
L=0.15
W=4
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
C {lab_pin.sym} 3370 920 0 1 {name=l134 sig_type=std_logic lab=x5}
C {lab_pin.sym} 3370 980 0 1 {name=l135 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3330 950 0 0 {name=l136 sig_type=std_logic lab=cp[5]}
C {lab_pin.sym} 3370 950 0 1 {name=l137 sig_type=std_logic lab=vdda}
T {dump, same as MSO5} 3290 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 700 0 0 {name=MC6[63:0]
L=12
W=0.42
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
C {lab_pin.sym} 3720 670 0 1 {name=l138 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3720 730 0 1 {name=l139 sig_type=std_logic lab=x6}
C {lab_pin.sym} 3680 700 0 0 {name=l140 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3720 700 0 1 {name=l141 sig_type=std_logic lab=vdda}
T {bit 6: 64 units, L=12: matching} 3640 745 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 950 0 0 {name=MSO6
L=0.15
W=8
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
C {lab_pin.sym} 3620 920 0 1 {name=l142 sig_type=std_logic lab=x6}
C {lab_pin.sym} 3620 980 0 1 {name=l143 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3580 950 0 0 {name=l144 sig_type=std_logic lab=cb[6]}
C {lab_pin.sym} 3620 950 0 1 {name=l145 sig_type=std_logic lab=vdda}
T {W=8: on-switch at ~8 units/um} 3540 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 950 0 0 {name=MSD6
L=0.15
W=8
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
C {lab_pin.sym} 3820 920 0 1 {name=l146 sig_type=std_logic lab=x6}
C {lab_pin.sym} 3820 980 0 1 {name=l147 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3780 950 0 0 {name=l148 sig_type=std_logic lab=cp[6]}
C {lab_pin.sym} 3820 950 0 1 {name=l149 sig_type=std_logic lab=vdda}
T {dump, same as MSO6} 3740 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4150 700 0 0 {name=MCB[111:0]
L=12
W=0.42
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
C {lab_pin.sym} 4170 670 0 1 {name=l150 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4170 730 0 1 {name=l151 sig_type=std_logic lab=xb}
C {lab_pin.sym} 4130 700 0 0 {name=l152 sig_type=std_logic lab=pg}
C {lab_pin.sym} 4170 700 0 1 {name=l153 sig_type=std_logic lab=vdda}
T {base: 112 units, L=12: matching} 4090 745 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4150 950 0 0 {name=MSB
L=0.15
W=14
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
C {lab_pin.sym} 4170 920 0 1 {name=l154 sig_type=std_logic lab=xb}
C {lab_pin.sym} 4170 980 0 1 {name=l155 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 4130 950 0 0 {name=l156 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4170 950 0 1 {name=l157 sig_type=std_logic lab=vdda}
T {W=14: always on, matches bit cascodes} 4090 995 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 1250 0 0 {name=MNO
L=1
W=4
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
C {lab_pin.sym} 4720 1220 0 1 {name=l158 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 4720 1280 0 1 {name=l159 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4680 1250 0 0 {name=l160 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 4720 1250 0 1 {name=l161 sig_type=std_logic lab=vssa}
T {W=4 L=1: core tail reference, 10 uA at code 64} 4640 1295 0 0 0.25 0.25 {}
C {capa.sym} 4950 1250 0 0 {name=cw_nbias
m=1
value=100f}
C {lab_pin.sym} 4950 1220 0 1 {name=l162 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 4950 1280 0 1 {name=l163 sig_type=std_logic lab=vssa}
T {estimated wire load} 4890 1295 0 0 0.25 0.25 {}
