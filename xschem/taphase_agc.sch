v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -920 0 1 {name=p37 lab=vdda}
C {iopin.sym} -100 60 0 1 {name=p38 lab=vssa}
C {ipin.sym} 4880 -420 0 0 {name=p32 lab=en}
C {ipin.sym} 4880 -160 0 0 {name=p31 lab=enb}
C {ipin.sym} 3240 -20 0 1 {name=p35 lab=sbias}
C {ipin.sym} -100 -860 0 0 {name=p33 lab=e1}
C {ipin.sym} -100 -880 0 0 {name=p34 lab=e2}
C {ipin.sym} 5200 -240 0 1 {name=p36 lab=vkick}
C {opin.sym} 4680 -470 0 0 {name=p24 lab=vagc}
C {sky130_fd_pr/pfet_01v8.sym} 300 -760 0 1 {name=MC1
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
model=pfet_01v8
spiceprefix=X
}
T {W=4 L=1: the sensor diode's unit} 270 -732 0 1 0.2 0.2 {}
N 280 -760 280 -790 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 620 -760 0 0 {name=MC2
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
model=pfet_01v8
spiceprefix=X
}
T {same as MC1} 650 -732 0 0 0.2 0.2 {}
N 640 -760 640 -790 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 300 -620 0 1 {name=MCC1
L=0.5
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
T {L=0.5: the sensor cascode} 270 -592 0 1 0.2 0.2 {}
N 280 -620 220 -620 {lab=vdda}
C {lab_pin.sym} 220 -620 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 620 -620 0 0 {name=MCC2
L=0.5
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
T {same as MCC1} 650 -592 0 0 0.2 0.2 {}
N 640 -620 700 -620 {lab=vdda}
C {lab_pin.sym} 700 -620 0 1 {name=l2 sig_type=std_logic lab=vdda}
N 280 -730 280 -650 {lab=h1}
C {lab_wire.sym} 280 -700 0 0 {name=l3 sig_type=std_logic lab=h1}
N 640 -730 640 -650 {lab=h2}
C {lab_wire.sym} 640 -700 0 0 {name=l4 sig_type=std_logic lab=h2}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 1 {name=MY1
L=1
W=2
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
T {W=2 L=1: turns the e2 copy round} 570 -172 0 1 0.2 0.2 {}
N 580 -200 580 -170 {lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 320 -200 0 0 {name=MY2
L=1
W=2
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
T {same as MY1} 350 -172 0 0 0.2 0.2 {}
N 340 -200 340 -170 {lab=vssa}
N 640 -590 640 -400 {lab=y}
N 640 -400 580 -400 {lab=y}
N 580 -400 580 -230 {lab=y}
C {lab_wire.sym} 640 -400 0 0 {name=l5 sig_type=std_logic lab=y}
N 620 -200 660 -200 {lab=y}
N 660 -200 660 -250 {lab=y}
N 660 -250 580 -250 {lab=y}
N 640 -200 640 -120 {lab=y}
N 640 -120 280 -120 {lab=y}
N 280 -120 280 -200 {lab=y}
N 280 -200 300 -200 {lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 60 -200 0 0 {name=MV1
L=1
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
T {one sbias unit} 90 -172 0 0 0.2 0.2 {}
N 80 -200 80 -170 {lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 60 -760 0 0 {name=MV2
L=5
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
T {W=1 L=5: the stage's vcp diode} 90 -732 0 0 0.2 0.2 {}
N 80 -760 80 -790 {lab=vdda}
N 40 -760 20 -760 {lab=vcpa}
N 20 -760 20 -710 {lab=vcpa}
N 20 -710 80 -710 {lab=vcpa}
N 80 -710 80 -730 {lab=vcpa}
N 80 -230 80 -710 {lab=vcpa}
N 80 -680 340 -680 {lab=vcpa}
N 340 -680 340 -620 {lab=vcpa}
N 340 -620 320 -620 {lab=vcpa}
N 320 -620 600 -620 {lab=vcpa}
C {lab_wire.sym} 200 -680 0 0 {name=l6 sig_type=std_logic lab=vcpa}
C {sky130_fd_pr/nfet_01v8.sym} 860 -200 0 0 {name=MDN[3:0]
L=1
W=2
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
T {4 units of W=2 L=1: positive half; a W ratio
of one device would not give 1/4 in this kit} 890 -172 0 0 0.2 0.2 {}
N 880 -200 880 -170 {lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -380 0 1 {name=MCG[3:0]
L=1
W=2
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
T {4 units as MDN: common gate, negative half} 1130 -352 0 1 0.2 0.2 {}
N 1140 -380 1080 -380 {lab=vssa}
C {lab_pin.sym} 1080 -380 0 0 {name=l7 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -620 0 1 {name=MDP[3:0]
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
model=pfet_01v8
spiceprefix=X
}
T {4 units of W=4 L=1: takes the negative half} 1150 -592 0 1 0.2 0.2 {}
N 1160 -620 1160 -650 {lab=vdda}
N 280 -590 280 -480 {lab=x}
N 280 -480 320 -480 {lab=x}
N 320 -480 880 -480 {lab=x}
N 880 -480 880 -230 {lab=x}
N 340 -230 340 -480 {lab=x}
C {lab_wire.sym} 500 -480 0 0 {name=l8 sig_type=std_logic lab=x}
N 840 -200 800 -200 {lab=x}
N 800 -200 800 -250 {lab=x}
N 800 -250 880 -250 {lab=x}
N 1140 -350 1140 -300 {lab=x}
N 1140 -300 880 -300 {lab=x}
N 1200 -620 1220 -620 {lab=p}
N 1220 -620 1220 -570 {lab=p}
N 1220 -570 1160 -570 {lab=p}
N 1160 -570 1160 -590 {lab=p}
N 1140 -410 1140 -570 {lab=p}
N 1140 -570 1160 -570 {lab=p}
C {lab_wire.sym} 1140 -500 0 0 {name=l9 sig_type=std_logic lab=p}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -200 0 0 {name=MQ1
L=1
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
T {one sbias unit} 1590 -172 0 0 0.2 0.2 {}
N 1580 -200 1580 -170 {lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -620 0 1 {name=MQ2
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
model=pfet_01v8
spiceprefix=X
}
T {W=4 L=1 to W=1 with MQ3: 1/4} 1510 -592 0 1 0.2 0.2 {}
N 1520 -620 1520 -650 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -620 0 0 {name=MQ3
L=1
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
T {quarter unit} 1870 -592 0 0 0.2 0.2 {}
N 1860 -620 1860 -650 {lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -380 0 1 {name=MQ4[3:0]
L=1
W=2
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
T {same as MCG} 1790 -352 0 1 0.2 0.2 {}
N 1800 -380 1740 -380 {lab=vssa}
C {lab_pin.sym} 1740 -380 0 0 {name=l10 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -200 0 1 {name=MQ5[3:0]
L=1
W=2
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
T {same as MDN} 1790 -172 0 1 0.2 0.2 {}
N 1800 -200 1800 -170 {lab=vssa}
N 1560 -620 1580 -620 {lab=q}
N 1580 -620 1580 -570 {lab=q}
N 1580 -570 1520 -570 {lab=q}
N 1520 -570 1520 -590 {lab=q}
N 1580 -230 1580 -570 {lab=q}
C {lab_wire.sym} 1580 -400 0 0 {name=l11 sig_type=std_logic lab=q}
N 1560 -620 1820 -620 {lab=q}
N 1840 -380 1860 -380 {lab=vgn}
N 1860 -380 1860 -430 {lab=vgn}
N 1860 -430 1800 -430 {lab=vgn}
N 1800 -430 1800 -410 {lab=vgn}
N 1860 -590 1860 -430 {lab=vgn}
N 1840 -200 1880 -200 {lab=m}
N 1880 -200 1880 -250 {lab=m}
N 1880 -250 1800 -250 {lab=m}
N 1800 -250 1800 -230 {lab=m}
N 1800 -250 1800 -350 {lab=m}
C {lab_wire.sym} 1800 -300 0 0 {name=l12 sig_type=std_logic lab=m}
N 1180 -380 1200 -380 {lab=vgn}
N 1200 -380 1200 -460 {lab=vgn}
N 1200 -460 1860 -460 {lab=vgn}
C {lab_wire.sym} 1700 -460 0 0 {name=l13 sig_type=std_logic lab=vgn}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 0 0 {name=MON
L=1
W=2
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
T {one MDN unit: 1/4} 2330 -172 0 0 0.2 0.2 {}
N 2320 -200 2320 -170 {lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -620 0 0 {name=MOP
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
model=pfet_01v8
spiceprefix=X
}
T {one MDP unit: 1/4} 2650 -592 0 0 0.2 0.2 {}
N 2640 -620 2640 -650 {lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2660 -200 0 1 {name=MF1
L=1
W=2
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
T {W=2 L=1: 1:1 turn} 2630 -172 0 1 0.2 0.2 {}
N 2640 -200 2640 -170 {lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -200 0 0 {name=MF2
L=1
W=2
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
T {same as MF1} 2990 -172 0 0 0.2 0.2 {}
N 2980 -200 2980 -170 {lab=vssa}
N 2280 -200 2240 -200 {lab=x}
N 2240 -200 2240 -80 {lab=x}
N 2240 -80 820 -80 {lab=x}
N 820 -80 820 -200 {lab=x}
N 2600 -620 2560 -620 {lab=p}
N 2560 -620 2560 -700 {lab=p}
N 2560 -700 1240 -700 {lab=p}
N 1240 -700 1240 -620 {lab=p}
N 1240 -620 1200 -620 {lab=p}
N 2640 -590 2640 -230 {lab=f}
C {lab_wire.sym} 2640 -400 0 0 {name=l14 sig_type=std_logic lab=f}
N 2680 -200 2720 -200 {lab=f}
N 2720 -200 2720 -250 {lab=f}
N 2720 -250 2640 -250 {lab=f}
N 2720 -200 2720 -120 {lab=f}
N 2720 -120 2900 -120 {lab=f}
N 2900 -120 2900 -200 {lab=f}
N 2900 -200 2940 -200 {lab=f}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -200 0 0 {name=MR1
L=1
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
T {one sbias unit} 3330 -172 0 0 0.2 0.2 {}
N 3320 -200 3320 -170 {lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -620 0 1 {name=MR2[6:0]
L=2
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
T {7 units of W=2 L=2} 3250 -592 0 1 0.2 0.2 {}
N 3260 -620 3260 -650 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -620 0 0 {name=MR3[5:0]
L=2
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
T {6 units: 6/7 of an sbias unit
sets the sensor peak near 19.5 uA at tt} 3610 -592 0 0 0.2 0.2 {}
N 3600 -620 3600 -650 {lab=vdda}
N 3300 -620 3320 -620 {lab=r}
N 3320 -620 3320 -570 {lab=r}
N 3320 -570 3260 -570 {lab=r}
N 3260 -570 3260 -590 {lab=r}
N 3320 -230 3320 -570 {lab=r}
C {lab_wire.sym} 3320 -400 0 0 {name=l15 sig_type=std_logic lab=r}
N 3300 -620 3560 -620 {lab=r}
N 2320 -230 2320 -300 {lab=vagc}
N 2320 -300 2980 -300 {lab=vagc}
N 2980 -300 2980 -230 {lab=vagc}
N 3600 -590 3600 -300 {lab=vagc}
N 3600 -300 2980 -300 {lab=vagc}
C {lab_wire.sym} 3100 -300 0 0 {name=l16 sig_type=std_logic lab=vagc}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3900 -400 0 0 {name=R1
L=28.6
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
T {90 kOhm: sets the loop crossover
near 1.5 MHz} 3930 -372 0 0 0.2 0.2 {}
N 3880 -400 3840 -400 {lab=vssa}
C {lab_pin.sym} 3840 -400 0 0 {name=l17 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -160 0 0 {name=CI model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
T {3 pF: PI zero near a third of the
crossover; 2 pF settled slower} 3930 -124 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -300 0 0 {name=CR model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {0.4 pF: ripple at 2 f0, its pole
above the crossover} 4230 -264 0 0 0.2 0.2 {}
N 3600 -300 3760 -300 {lab=vagc}
N 3760 -300 3760 -470 {lab=vagc}
N 3760 -470 3900 -470 {lab=vagc}
N 3900 -470 3900 -430 {lab=vagc}
N 3900 -370 3900 -190 {lab=vi}
C {lab_wire.sym} 3900 -250 0 0 {name=l18 sig_type=std_logic lab=vi}
N 3900 -470 4200 -470 {lab=vagc}
N 4200 -470 4200 -330 {lab=vagc}
C {sky130_fd_pr/nfet_01v8.sym} 4560 -360 0 0 {name=MPN1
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
T {preset switches} 4590 -332 0 0 0.2 0.2 {}
N 4580 -360 4640 -360 {lab=vssa}
C {lab_pin.sym} 4640 -360 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4560 -620 0 0 {name=MPP1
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
N 4580 -620 4640 -620 {lab=vdda}
C {lab_pin.sym} 4640 -620 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4960 -160 0 0 {name=MPN2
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
N 4980 -160 5040 -160 {lab=vssa}
C {lab_pin.sym} 5040 -160 0 1 {name=l21 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4960 -420 0 0 {name=MPP2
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
N 4980 -420 5040 -420 {lab=vdda}
C {lab_pin.sym} 5040 -420 0 1 {name=l22 sig_type=std_logic lab=vdda}
N 4200 -470 4580 -470 {lab=vagc}
N 4580 -470 4580 -390 {lab=vagc}
N 4580 -590 4580 -470 {lab=vagc}
C {lab_wire.sym} 4400 -470 0 0 {name=l23 sig_type=std_logic lab=vagc}
N 4580 -470 4680 -470 {lab=vagc}
N 4580 -330 4640 -330 {lab=vkick}
C {lab_pin.sym} 4640 -330 0 1 {name=l25 sig_type=std_logic lab=vkick}
N 4580 -650 4640 -650 {lab=vkick}
C {lab_pin.sym} 4640 -650 0 1 {name=l26 sig_type=std_logic lab=vkick}
N 3900 -250 4100 -250 {lab=vi}
N 4100 -250 4100 0 {lab=vi}
N 4100 0 4760 0 {lab=vi}
N 4760 0 4760 -290 {lab=vi}
N 4760 -290 4980 -290 {lab=vi}
N 4980 -390 4980 -290 {lab=vi}
N 4980 -190 4980 -290 {lab=vi}
N 4980 -130 5040 -130 {lab=vkick}
C {lab_pin.sym} 5040 -130 0 1 {name=l27 sig_type=std_logic lab=vkick}
N 4980 -450 5040 -450 {lab=vkick}
C {lab_pin.sym} 5040 -450 0 1 {name=l28 sig_type=std_logic lab=vkick}
N 4540 -360 4480 -360 {lab=enb}
C {lab_pin.sym} 4480 -360 0 0 {name=l29 sig_type=std_logic lab=enb}
N 4540 -620 4480 -620 {lab=en}
C {lab_pin.sym} 4480 -620 0 0 {name=l30 sig_type=std_logic lab=en}
N 4940 -160 4880 -160 {lab=enb}
N 4940 -420 4880 -420 {lab=en}
N 320 -760 360 -760 {lab=e1}
N 360 -760 360 -860 {lab=e1}
N 360 -860 -100 -860 {lab=e1}
N 600 -760 560 -760 {lab=e2}
N 560 -760 560 -880 {lab=e2}
N 560 -880 -100 -880 {lab=e2}
N 40 -200 20 -200 {lab=sbias}
N 20 -200 20 -20 {lab=sbias}
N 20 -20 3240 -20 {lab=sbias}
N 1540 -200 1500 -200 {lab=sbias}
N 1500 -200 1500 -20 {lab=sbias}
N 3280 -200 3240 -200 {lab=sbias}
N 3240 -200 3240 -20 {lab=sbias}
N 5100 -240 5200 -240 {lab=vkick}
N -100 -920 5100 -920 {lab=vdda}
N -100 60 5100 60 {lab=vssa}
N 280 -790 280 -920 {lab=vdda}
N 640 -790 640 -920 {lab=vdda}
N 80 -790 80 -920 {lab=vdda}
N 1160 -650 1160 -920 {lab=vdda}
N 1520 -650 1520 -920 {lab=vdda}
N 1860 -650 1860 -920 {lab=vdda}
N 2640 -650 2640 -920 {lab=vdda}
N 3260 -650 3260 -920 {lab=vdda}
N 3600 -650 3600 -920 {lab=vdda}
N 80 -170 80 60 {lab=vssa}
N 580 -170 580 60 {lab=vssa}
N 340 -170 340 60 {lab=vssa}
N 880 -170 880 60 {lab=vssa}
N 1580 -170 1580 60 {lab=vssa}
N 1800 -170 1800 60 {lab=vssa}
N 2320 -170 2320 60 {lab=vssa}
N 2640 -170 2640 60 {lab=vssa}
N 2980 -170 2980 60 {lab=vssa}
N 3320 -170 3320 60 {lab=vssa}
N 3900 -130 3900 60 {lab=vssa}
N 4200 -270 4200 60 {lab=vssa}
T {taphase_agc} -140 -1090 0 0 0.6 0.6 {}
T {amplitude detector and PI controller: full-wave rectified sensor replica against an sbias reference} -140 -1040 0 0 0.35 0.35 {}
T {Generated by xschem/gen/taphase_agc.tcl, edit the script and run make schematics} -140 -1005 0 0 0.25 0.25 {}
