v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -1000 0 1 {name=p55 lab=vdda}
C {iopin.sym} 0 0 0 1 {name=p56 lab=vssa}
C {ipin.sym} 0 -500 0 0 {name=p8 lab=inp}
C {ipin.sym} 0 -410 0 0 {name=p9 lab=inn}
C {ipin.sym} 0 -350 0 0 {name=p10 lab=nbias}
C {ipin.sym} 2200 -150 0 0 {name=p13 lab=sbias}
C {opin.sym} 1980 -600 0 0 {name=p11 lab=o_fb}
C {opin.sym} 1980 -550 0 0 {name=p12 lab=o_next}
C {opin.sym} 5100 -550 0 0 {name=p50 lab=o_sp}
C {opin.sym} 5100 -500 0 0 {name=p51 lab=o_sn}
C {opin.sym} 5100 -450 0 0 {name=p52 lab=o_rep}
C {iopin.sym} 5100 -900 0 0 {name=p53 lab=e1}
C {iopin.sym} 5100 -920 0 0 {name=p54 lab=e2}
C {sky130_fd_pr/nfet_01v8.sym} 280 -500 0 0 {name=M1
L=0.5
W=16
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
T {W=16 L=0.5: weak inversion,
gm/I follows 1/T} 310 -472 0 0 0.2 0.2 {}
N 300 -500 360 -500 {lab=vssa}
C {lab_pin.sym} 360 -500 0 1 {name=l1 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 620 -500 0 1 {name=M2
L=0.5
W=16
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
T {same as M1} 590 -472 0 1 0.2 0.2 {}
N 600 -500 540 -500 {lab=vssa}
C {lab_pin.sym} 540 -500 0 0 {name=l2 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 430 -350 0 0 {name=M3[7:0]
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
T {8 units of the nbias diode} 460 -322 0 0 0.2 0.2 {}
N 450 -350 450 -320 {lab=vssa}
N 300 -470 300 -430 {lab=tail}
N 300 -430 600 -430 {lab=tail}
N 600 -430 600 -470 {lab=tail}
N 450 -380 450 -430 {lab=tail}
C {lab_wire.sym} 380 -430 0 0 {name=l3 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 280 -850 0 0 {name=M4
L=0.3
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
T {L=0.3: short, for a
fast mirror pole} 310 -822 0 0 0.2 0.2 {}
N 300 -850 300 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 580 -850 0 0 {name=M7
L=0.3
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
T {same as M4} 610 -822 0 0 0.2 0.2 {}
N 600 -850 600 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 880 -850 0 0 {name=M6
L=0.3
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
T {same as M4} 910 -822 0 0 0.2 0.2 {}
N 900 -850 900 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -850 0 0 {name=M9
L=0.3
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
T {same as M4} 1210 -822 0 0 0.2 0.2 {}
N 1200 -850 1200 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -850 0 0 {name=M5
L=0.3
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
T {same as M4} 1510 -822 0 0 0.2 0.2 {}
N 1500 -850 1500 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -850 0 0 {name=M8
L=0.3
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
T {same as M4} 1810 -822 0 0 0.2 0.2 {}
N 1800 -850 1800 -880 {lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 880 -150 0 0 {name=M10
L=0.3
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
T {L=0.3: short, for a
fast mirror pole} 910 -122 0 0 0.2 0.2 {}
N 900 -150 900 -120 {lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -150 0 0 {name=M12
L=0.3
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
T {same as M10} 1210 -122 0 0 0.2 0.2 {}
N 1200 -150 1200 -120 {lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -150 0 0 {name=M13
L=0.3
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
T {same as M10} 1510 -122 0 0 0.2 0.2 {}
N 1500 -150 1500 -120 {lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -150 0 0 {name=M11
L=0.3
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
T {same as M10} 1810 -122 0 0 0.2 0.2 {}
N 1800 -150 1800 -120 {lab=vssa}
N 260 -850 240 -850 {lab=d1}
N 240 -850 240 -800 {lab=d1}
N 240 -800 300 -800 {lab=d1}
N 300 -800 300 -820 {lab=d1}
N 300 -530 300 -800 {lab=d1}
N 560 -850 540 -850 {lab=d2}
N 540 -850 540 -800 {lab=d2}
N 540 -800 600 -800 {lab=d2}
N 600 -800 600 -820 {lab=d2}
N 600 -530 600 -800 {lab=d2}
N 860 -150 840 -150 {lab=n1}
N 840 -150 840 -200 {lab=n1}
N 840 -200 900 -200 {lab=n1}
N 900 -200 900 -180 {lab=n1}
N 900 -820 900 -200 {lab=n1}
N 1160 -150 1140 -150 {lab=n2}
N 1140 -150 1140 -200 {lab=n2}
N 1140 -200 1200 -200 {lab=n2}
N 1200 -200 1200 -180 {lab=n2}
N 1200 -820 1200 -200 {lab=n2}
N 1500 -820 1500 -180 {lab=o_fb}
N 1800 -820 1800 -180 {lab=o_next}
N 240 -850 240 -900 {lab=d1}
N 860 -850 840 -850 {lab=d1}
N 840 -850 840 -900 {lab=d1}
N 1460 -850 1440 -850 {lab=d1}
N 1440 -850 1440 -900 {lab=d1}
N 240 -900 1440 -900 {lab=d1}
N 540 -850 540 -920 {lab=d2}
N 1160 -850 1140 -850 {lab=d2}
N 1140 -850 1140 -920 {lab=d2}
N 1760 -850 1740 -850 {lab=d2}
N 1740 -850 1740 -920 {lab=d2}
N 540 -920 1740 -920 {lab=d2}
N 1140 -150 1140 -60 {lab=n2}
N 1460 -150 1440 -150 {lab=n2}
N 1440 -150 1440 -60 {lab=n2}
N 1140 -60 1440 -60 {lab=n2}
N 840 -150 840 -40 {lab=n1}
N 1760 -150 1740 -150 {lab=n1}
N 1740 -150 1740 -40 {lab=n1}
N 840 -40 1740 -40 {lab=n1}
C {lab_wire.sym} 300 -650 0 0 {name=l4 sig_type=std_logic lab=d1}
C {lab_wire.sym} 600 -650 0 0 {name=l5 sig_type=std_logic lab=d2}
C {lab_wire.sym} 900 -650 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_wire.sym} 1200 -650 0 0 {name=l7 sig_type=std_logic lab=n2}
N 260 -500 0 -500 {lab=inp}
N 640 -500 660 -500 {lab=inn}
N 660 -500 660 -410 {lab=inn}
N 660 -410 0 -410 {lab=inn}
N 410 -350 0 -350 {lab=nbias}
N 1500 -600 1980 -600 {lab=o_fb}
N 1800 -550 1980 -550 {lab=o_next}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -850 0 1 {name=M38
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
T {L=5: vcp near 0.4 V} 2390 -822 0 1 0.2 0.2 {}
N 2400 -850 2400 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -850 0 0 {name=M39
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
T {same as M38} 2710 -822 0 0 0.2 0.2 {}
N 2700 -850 2700 -880 {lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -150 0 0 {name=M37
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
T {1 unit of the
sbias diode} 2410 -122 0 0 0.2 0.2 {}
N 2400 -150 2400 -120 {lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -150 0 0 {name=M40
L=6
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
T {W=0.42 L=6:
vcn near 0.9 V} 2710 -122 0 0 0.2 0.2 {}
N 2700 -150 2700 -120 {lab=vssa}
N 2440 -850 2660 -850 {lab=vcp}
N 2460 -850 2460 -800 {lab=vcp}
N 2460 -800 2400 -800 {lab=vcp}
N 2400 -800 2400 -820 {lab=vcp}
N 2400 -800 2400 -180 {lab=vcp}
N 2660 -150 2640 -150 {lab=vcn}
N 2640 -150 2640 -200 {lab=vcn}
N 2640 -200 2700 -200 {lab=vcn}
N 2700 -200 2700 -180 {lab=vcn}
N 2700 -820 2700 -200 {lab=vcn}
N 2360 -150 2200 -150 {lab=sbias}
C {lab_wire.sym} 2400 -650 0 0 {name=l14 sig_type=std_logic lab=vcp}
C {lab_wire.sym} 2700 -650 0 0 {name=l15 sig_type=std_logic lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -500 0 0 {name=M14
L=0.5
W=20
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
T {W=20: code-independent
tail from sbias} 3010 -472 0 0 0.2 0.2 {}
N 3000 -500 3060 -500 {lab=vssa}
C {lab_pin.sym} 3060 -500 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -500 0 1 {name=M15
L=0.5
W=20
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
T {same as M14} 3290 -472 0 1 0.2 0.2 {}
N 3300 -500 3240 -500 {lab=vssa}
C {lab_pin.sym} 3240 -500 0 0 {name=l17 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3130 -350 0 0 {name=M16[15:0]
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
T {16 sbias units: a 5 uA replica peak
keeps the pair near -40 dBc HD3} 3160 -322 0 0 0.2 0.2 {}
N 3150 -350 3150 -320 {lab=vssa}
N 3000 -470 3000 -430 {lab=stail}
N 3000 -430 3300 -430 {lab=stail}
N 3300 -430 3300 -470 {lab=stail}
N 3150 -380 3150 -430 {lab=stail}
C {lab_wire.sym} 3080 -430 0 0 {name=l18 sig_type=std_logic lab=stail}
N 2960 -500 2920 -500 {lab=inp}
C {lab_pin.sym} 2920 -500 0 0 {name=l19 sig_type=std_logic lab=inp}
N 3340 -500 3380 -500 {lab=inn}
C {lab_pin.sym} 3380 -500 0 1 {name=l20 sig_type=std_logic lab=inn}
N 3110 -350 3070 -350 {lab=sbias}
C {lab_pin.sym} 3070 -350 0 0 {name=l21 sig_type=std_logic lab=sbias}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -850 0 0 {name=M17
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
T {W=4 L=1 unit:
sensor diode} 3010 -822 0 0 0.2 0.2 {}
N 3000 -850 3000 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -700 0 0 {name=M18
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
T {L=0.5: wide-swing
cascode} 3010 -672 0 0 0.2 0.2 {}
N 3000 -700 3060 -700 {lab=vdda}
C {lab_pin.sym} 3060 -700 0 1 {name=l22 sig_type=std_logic lab=vdda}
N 3000 -820 3000 -730 {lab=h1}
C {lab_wire.sym} 3000 -745 0 0 {name=l23 sig_type=std_logic lab=h1}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -850 0 0 {name=M19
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
T {same as M17} 3310 -822 0 0 0.2 0.2 {}
N 3300 -850 3300 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -700 0 0 {name=M20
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
T {same as M18} 3310 -672 0 0 0.2 0.2 {}
N 3300 -700 3360 -700 {lab=vdda}
C {lab_pin.sym} 3360 -700 0 1 {name=l24 sig_type=std_logic lab=vdda}
N 3300 -820 3300 -730 {lab=h2}
C {lab_wire.sym} 3300 -745 0 0 {name=l25 sig_type=std_logic lab=h2}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -850 0 0 {name=M25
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
T {W=4 L=1 unit, gain 1
into the NMOS mirror} 3610 -822 0 0 0.2 0.2 {}
N 3600 -850 3600 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -700 0 0 {name=M26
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
T {same as M18} 3610 -672 0 0 0.2 0.2 {}
N 3600 -700 3660 -700 {lab=vdda}
C {lab_pin.sym} 3660 -700 0 1 {name=l26 sig_type=std_logic lab=vdda}
N 3600 -820 3600 -730 {lab=h5}
C {lab_wire.sym} 3600 -745 0 0 {name=l27 sig_type=std_logic lab=h5}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -300 0 0 {name=M30
L=0.5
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
T {L=0.5: wide-swing
cascode} 3610 -272 0 0 0.2 0.2 {}
N 3600 -300 3660 -300 {lab=vssa}
C {lab_pin.sym} 3660 -300 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -150 0 0 {name=M29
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
T {W=2 L=1 unit:
diode of the f copy} 3610 -122 0 0 0.2 0.2 {}
N 3600 -150 3600 -120 {lab=vssa}
N 3600 -270 3600 -180 {lab=g1}
C {lab_wire.sym} 3600 -200 0 0 {name=l29 sig_type=std_logic lab=g1}
C {sky130_fd_pr/pfet_01v8.sym} 3880 -850 0 0 {name=M27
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
T {same as M25} 3910 -822 0 0 0.2 0.2 {}
N 3900 -850 3900 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3880 -700 0 0 {name=M28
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
T {same as M18} 3910 -672 0 0 0.2 0.2 {}
N 3900 -700 3960 -700 {lab=vdda}
C {lab_pin.sym} 3960 -700 0 1 {name=l30 sig_type=std_logic lab=vdda}
N 3900 -820 3900 -730 {lab=h6}
C {lab_wire.sym} 3900 -745 0 0 {name=l31 sig_type=std_logic lab=h6}
C {sky130_fd_pr/nfet_01v8.sym} 3880 -300 0 0 {name=M32
L=0.5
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
T {same as M30} 3910 -272 0 0 0.2 0.2 {}
N 3900 -300 3960 -300 {lab=vssa}
C {lab_pin.sym} 3960 -300 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3880 -150 0 0 {name=M31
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
T {same as M29} 3910 -122 0 0 0.2 0.2 {}
N 3900 -150 3900 -120 {lab=vssa}
N 3900 -270 3900 -180 {lab=g2}
C {lab_wire.sym} 3900 -200 0 0 {name=l33 sig_type=std_logic lab=g2}
C {sky130_fd_pr/pfet_01v8.sym} 4180 -850 0 0 {name=M21[3:0]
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
T {W=4 L=1 units,
gain 4 by four units} 4210 -822 0 0 0.2 0.2 {}
N 4200 -850 4200 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 4180 -700 0 0 {name=M22[3:0]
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
T {4 units, same as M18} 4210 -672 0 0 0.2 0.2 {}
N 4200 -700 4260 -700 {lab=vdda}
C {lab_pin.sym} 4260 -700 0 1 {name=l34 sig_type=std_logic lab=vdda}
N 4200 -820 4200 -730 {lab=h3}
C {lab_wire.sym} 4200 -745 0 0 {name=l35 sig_type=std_logic lab=h3}
C {sky130_fd_pr/nfet_01v8.sym} 4180 -300 0 0 {name=M36[3:0]
L=0.5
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
T {4 units, same as M30} 4210 -272 0 0 0.2 0.2 {}
N 4200 -300 4260 -300 {lab=vssa}
C {lab_pin.sym} 4260 -300 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4180 -150 0 0 {name=M35[3:0]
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
T {W=2 L=1 units,
gain 4 by four units} 4210 -122 0 0 0.2 0.2 {}
N 4200 -150 4200 -120 {lab=vssa}
N 4200 -270 4200 -180 {lab=g4}
C {lab_wire.sym} 4200 -200 0 0 {name=l37 sig_type=std_logic lab=g4}
C {sky130_fd_pr/pfet_01v8.sym} 4480 -850 0 0 {name=M23[3:0]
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
T {same as M21} 4510 -822 0 0 0.2 0.2 {}
N 4500 -850 4500 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 4480 -700 0 0 {name=M24[3:0]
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
T {4 units, same as M18} 4510 -672 0 0 0.2 0.2 {}
N 4500 -700 4560 -700 {lab=vdda}
C {lab_pin.sym} 4560 -700 0 1 {name=l38 sig_type=std_logic lab=vdda}
N 4500 -820 4500 -730 {lab=h4}
C {lab_wire.sym} 4500 -745 0 0 {name=l39 sig_type=std_logic lab=h4}
C {sky130_fd_pr/nfet_01v8.sym} 4480 -300 0 0 {name=M34[3:0]
L=0.5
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
T {4 units, same as M30} 4510 -272 0 0 0.2 0.2 {}
N 4500 -300 4560 -300 {lab=vssa}
C {lab_pin.sym} 4560 -300 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4480 -150 0 0 {name=M33[3:0]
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
T {same as M35} 4510 -122 0 0 0.2 0.2 {}
N 4500 -150 4500 -120 {lab=vssa}
N 4500 -270 4500 -180 {lab=g3}
C {lab_wire.sym} 4500 -200 0 0 {name=l41 sig_type=std_logic lab=g3}
C {sky130_fd_pr/pfet_01v8.sym} 4780 -850 0 0 {name=M41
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
T {unit replica of o_sp
for the balance servo} 4810 -822 0 0 0.2 0.2 {}
N 4800 -850 4800 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 4780 -700 0 0 {name=M42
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
T {same as M18} 4810 -672 0 0 0.2 0.2 {}
N 4800 -700 4860 -700 {lab=vdda}
C {lab_pin.sym} 4860 -700 0 1 {name=l42 sig_type=std_logic lab=vdda}
N 4800 -820 4800 -730 {lab=h7}
C {lab_wire.sym} 4800 -745 0 0 {name=l43 sig_type=std_logic lab=h7}
C {sky130_fd_pr/nfet_01v8.sym} 4780 -300 0 0 {name=M44
L=0.5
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
T {same as M30} 4810 -272 0 0 0.2 0.2 {}
N 4800 -300 4860 -300 {lab=vssa}
C {lab_pin.sym} 4860 -300 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4780 -150 0 0 {name=M43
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
T {same as M29} 4810 -122 0 0 0.2 0.2 {}
N 4800 -150 4800 -120 {lab=vssa}
N 4800 -270 4800 -180 {lab=g5}
C {lab_wire.sym} 4800 -200 0 0 {name=l45 sig_type=std_logic lab=g5}
N 2960 -850 2900 -850 {lab=e1}
N 2900 -850 2900 -650 {lab=e1}
N 2900 -650 3000 -650 {lab=e1}
N 3000 -650 3000 -670 {lab=e1}
N 3000 -530 3000 -650 {lab=e1}
N 3260 -850 3200 -850 {lab=e2}
N 3200 -850 3200 -650 {lab=e2}
N 3200 -650 3300 -650 {lab=e2}
N 3300 -650 3300 -670 {lab=e2}
N 3300 -530 3300 -650 {lab=e2}
N 3560 -150 3500 -150 {lab=f1}
N 3500 -150 3500 -350 {lab=f1}
N 3500 -350 3600 -350 {lab=f1}
N 3600 -350 3600 -330 {lab=f1}
N 3600 -670 3600 -350 {lab=f1}
N 3860 -150 3800 -150 {lab=f2}
N 3800 -150 3800 -350 {lab=f2}
N 3800 -350 3900 -350 {lab=f2}
N 3900 -350 3900 -330 {lab=f2}
N 3900 -670 3900 -350 {lab=f2}
N 4200 -670 4200 -330 {lab=o_sp}
N 4500 -670 4500 -330 {lab=o_sn}
N 4800 -670 4800 -330 {lab=o_rep}
N 2940 -850 2940 -900 {lab=e1}
N 3560 -850 3540 -850 {lab=e1}
N 3540 -850 3540 -900 {lab=e1}
N 4160 -850 4140 -850 {lab=e1}
N 4140 -850 4140 -900 {lab=e1}
N 4760 -850 4740 -850 {lab=e1}
N 4740 -850 4740 -900 {lab=e1}
N 2940 -900 4740 -900 {lab=e1}
N 3240 -850 3240 -920 {lab=e2}
N 3860 -850 3840 -850 {lab=e2}
N 3840 -850 3840 -920 {lab=e2}
N 4460 -850 4440 -850 {lab=e2}
N 4440 -850 4440 -920 {lab=e2}
N 3240 -920 4440 -920 {lab=e2}
N 3840 -150 3840 -60 {lab=f2}
N 4160 -150 4140 -150 {lab=f2}
N 4140 -150 4140 -60 {lab=f2}
N 4760 -150 4740 -150 {lab=f2}
N 4740 -150 4740 -60 {lab=f2}
N 3840 -60 4740 -60 {lab=f2}
N 3540 -150 3540 -40 {lab=f1}
N 4460 -150 4440 -150 {lab=f1}
N 4440 -150 4440 -40 {lab=f1}
N 3540 -40 4440 -40 {lab=f1}
N 2960 -700 2940 -700 {lab=vcp}
N 2940 -700 2940 -780 {lab=vcp}
N 3260 -700 3240 -700 {lab=vcp}
N 3240 -700 3240 -780 {lab=vcp}
N 3560 -700 3540 -700 {lab=vcp}
N 3540 -700 3540 -780 {lab=vcp}
N 3860 -700 3840 -700 {lab=vcp}
N 3840 -700 3840 -780 {lab=vcp}
N 4160 -700 4140 -700 {lab=vcp}
N 4140 -700 4140 -780 {lab=vcp}
N 4460 -700 4440 -700 {lab=vcp}
N 4440 -700 4440 -780 {lab=vcp}
N 4760 -700 4740 -700 {lab=vcp}
N 4740 -700 4740 -780 {lab=vcp}
N 2940 -780 4740 -780 {lab=vcp}
N 2400 -780 2940 -780 {lab=vcp}
N 3560 -300 3540 -300 {lab=vcn}
N 3540 -300 3540 -225 {lab=vcn}
N 3860 -300 3840 -300 {lab=vcn}
N 3840 -300 3840 -225 {lab=vcn}
N 4460 -300 4440 -300 {lab=vcn}
N 4440 -300 4440 -225 {lab=vcn}
N 4160 -300 4140 -300 {lab=vcn}
N 4140 -300 4140 -225 {lab=vcn}
N 4760 -300 4740 -300 {lab=vcn}
N 4740 -300 4740 -225 {lab=vcn}
N 3540 -225 4740 -225 {lab=vcn}
N 2700 -225 3540 -225 {lab=vcn}
C {lab_wire.sym} 3000 -600 0 0 {name=l46 sig_type=std_logic lab=e1}
C {lab_wire.sym} 3300 -600 0 0 {name=l47 sig_type=std_logic lab=e2}
C {lab_wire.sym} 3600 -450 0 0 {name=l48 sig_type=std_logic lab=f1}
C {lab_wire.sym} 3900 -450 0 0 {name=l49 sig_type=std_logic lab=f2}
N 4200 -550 5100 -550 {lab=o_sp}
N 4500 -500 5100 -500 {lab=o_sn}
N 4800 -450 5100 -450 {lab=o_rep}
N 4740 -900 5100 -900 {lab=e1}
N 4440 -920 5100 -920 {lab=e2}
N 0 -1000 5100 -1000 {lab=vdda}
N 0 0 5100 0 {lab=vssa}
N 300 -880 300 -1000 {lab=vdda}
N 1500 -880 1500 -1000 {lab=vdda}
N 900 -880 900 -1000 {lab=vdda}
N 600 -880 600 -1000 {lab=vdda}
N 1800 -880 1800 -1000 {lab=vdda}
N 1200 -880 1200 -1000 {lab=vdda}
N 2400 -880 2400 -1000 {lab=vdda}
N 2700 -880 2700 -1000 {lab=vdda}
N 3000 -880 3000 -1000 {lab=vdda}
N 3300 -880 3300 -1000 {lab=vdda}
N 4200 -880 4200 -1000 {lab=vdda}
N 4500 -880 4500 -1000 {lab=vdda}
N 3600 -880 3600 -1000 {lab=vdda}
N 3900 -880 3900 -1000 {lab=vdda}
N 4800 -880 4800 -1000 {lab=vdda}
N 450 -320 450 0 {lab=vssa}
N 900 -120 900 0 {lab=vssa}
N 1800 -120 1800 0 {lab=vssa}
N 1200 -120 1200 0 {lab=vssa}
N 1500 -120 1500 0 {lab=vssa}
N 2400 -120 2400 0 {lab=vssa}
N 2700 -120 2700 0 {lab=vssa}
N 3150 -320 3150 0 {lab=vssa}
N 3600 -120 3600 0 {lab=vssa}
N 3900 -120 3900 0 {lab=vssa}
N 4500 -120 4500 0 {lab=vssa}
N 4200 -120 4200 0 {lab=vssa}
N 4800 -120 4800 0 {lab=vssa}
T {taphase_ota} -40 -1170 0 0 0.6 0.6 {}
T {ring OTA stage with current copies and sensor outputs} -40 -1120 0 0 0.35 0.35 {}
T {Generated by xschem/gen/taphase_ota.tcl, edit the script and run make schematics} -40 -1085 0 0 0.25 0.25 {}
