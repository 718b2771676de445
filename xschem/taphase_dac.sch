v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -1000 0 1 {name=p48 lab=vdda}
C {iopin.sym} 0 0 0 1 {name=p49 lab=vssa}
C {ipin.sym} 0 -520 0 0 {name=p4 lab=iref}
C {ipin.sym} 0 -375 0 0 {name=p1 lab=code[6:0]}
C {opin.sym} 8400 -560 0 0 {name=p47 lab=nbias}
C {opin.sym} 2400 -600 0 0 {name=p7 lab=bias_comp}
C {opin.sym} 2400 -550 0 0 {name=p8 lab=sbias}
C {sky130_fd_pr/pfet_01v8.sym} 180 -450 0 0 {name=MIP1[6:0]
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
T {minimum: static switch drive} 210 -422 0 0 0.2 0.2 {}
N 200 -450 200 -480 {lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 0 0 {name=MIN1[6:0]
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
T {minimum: static switch drive} 210 -272 0 0 0.2 0.2 {}
N 200 -300 200 -270 {lab=vssa}
N 200 -420 200 -330 {lab=cb[6:0]}
N 160 -450 140 -450 {lab=code[6:0]}
N 140 -450 140 -300 {lab=code[6:0]}
N 140 -300 160 -300 {lab=code[6:0]}
C {sky130_fd_pr/pfet_01v8.sym} 480 -450 0 0 {name=MIP2[6:0]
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
T {minimum: static switch drive} 510 -422 0 0 0.2 0.2 {}
N 500 -450 500 -480 {lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 0 {name=MIN2[6:0]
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
T {minimum: static switch drive} 510 -272 0 0 0.2 0.2 {}
N 500 -300 500 -270 {lab=vssa}
N 500 -420 500 -330 {lab=cp[6:0]}
N 460 -450 440 -450 {lab=cb[6:0]}
N 440 -450 440 -300 {lab=cb[6:0]}
N 440 -300 460 -300 {lab=cb[6:0]}
N 140 -375 0 -375 {lab=code[6:0]}
N 200 -375 440 -375 {lab=cb[6:0]}
C {lab_wire.sym} 320 -375 0 0 {name=l2 sig_type=std_logic lab=cb[6:0]}
C {lab_wire.sym} 500 -400 0 0 {name=l3 sig_type=std_logic lab=cp[6:0]}
C {sky130_fd_pr/nfet_01v8.sym} 880 -300 0 0 {name=MNI[3:0]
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
T {4 units: iref input diode,
L=4: low CLM error} 910 -272 0 0 0.2 0.2 {}
N 900 -300 900 -270 {lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -300 0 0 {name=MNB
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
T {1 unit: iref/4 into
the PMOS unit diode} 1210 -272 0 0 0.2 0.2 {}
N 1200 -300 1200 -270 {lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -300 0 0 {name=MNA[1:0]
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
T {2 units: iref/2 into
the copy diode} 1510 -272 0 0 0.2 0.2 {}
N 1500 -300 1500 -270 {lab=vssa}
N 860 -300 840 -300 {lab=iref}
N 840 -300 840 -350 {lab=iref}
N 840 -350 900 -350 {lab=iref}
N 900 -350 900 -330 {lab=iref}
N 900 -350 900 -520 {lab=iref}
N 900 -520 0 -520 {lab=iref}
C {capa.sym} 760 -490 0 0 {name=cw_iref
m=1
value=20f}
T {estimated wire load} 790 -462 0 0 0.2 0.2 {}
N 840 -300 840 -210 {lab=iref}
N 1160 -300 1140 -300 {lab=iref}
N 1140 -300 1140 -210 {lab=iref}
N 1460 -300 1440 -300 {lab=iref}
N 1440 -300 1440 -210 {lab=iref}
N 840 -210 1440 -210 {lab=iref}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -850 0 0 {name=MPR[27:0]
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
T {28 units of the array cell:
LSB = iref/112} 1210 -822 0 0 0.2 0.2 {}
N 1200 -850 1200 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -850 0 0 {name=MPA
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
T {L=2: copy accuracy,
iref/2} 1510 -822 0 0 0.2 0.2 {}
N 1500 -850 1500 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -850 0 0 {name=MPC[1:0]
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
T {2 x MPA: iref
into bias_comp} 1810 -822 0 0 0.2 0.2 {}
N 1800 -850 1800 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -850 0 0 {name=MPS[1:0]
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
T {2 x MPA: iref
into sbias} 2110 -822 0 0 0.2 0.2 {}
N 2100 -850 2100 -880 {lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -300 0 0 {name=MNC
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
T {W=4 L=1: same geometry
as the comparator tail} 1810 -272 0 0 0.2 0.2 {}
N 1800 -300 1800 -270 {lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -300 0 0 {name=MNS[8:0]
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
T {9 units W=1 L=1: sensor
tail is 9 such units} 2110 -272 0 0 0.2 0.2 {}
N 2100 -300 2100 -270 {lab=vssa}
N 1160 -850 1140 -850 {lab=pg}
N 1140 -850 1140 -800 {lab=pg}
N 1140 -800 1200 -800 {lab=pg}
N 1200 -800 1200 -820 {lab=pg}
N 1200 -330 1200 -800 {lab=pg}
N 1460 -850 1440 -850 {lab=pa}
N 1440 -850 1440 -800 {lab=pa}
N 1440 -800 1500 -800 {lab=pa}
N 1500 -800 1500 -820 {lab=pa}
N 1500 -330 1500 -800 {lab=pa}
N 1760 -300 1740 -300 {lab=bias_comp}
N 1740 -300 1740 -350 {lab=bias_comp}
N 1740 -350 1800 -350 {lab=bias_comp}
N 1800 -350 1800 -330 {lab=bias_comp}
N 1800 -820 1800 -350 {lab=bias_comp}
N 2060 -300 2040 -300 {lab=sbias}
N 2040 -300 2040 -350 {lab=sbias}
N 2040 -350 2100 -350 {lab=sbias}
N 2100 -350 2100 -330 {lab=sbias}
N 2100 -820 2100 -350 {lab=sbias}
N 1440 -850 1440 -900 {lab=pa}
N 1760 -850 1740 -850 {lab=pa}
N 1740 -850 1740 -900 {lab=pa}
N 2060 -850 2040 -850 {lab=pa}
N 2040 -850 2040 -900 {lab=pa}
N 1440 -900 2040 -900 {lab=pa}
C {lab_wire.sym} 1200 -600 0 0 {name=l5 sig_type=std_logic lab=pg}
C {lab_wire.sym} 1500 -600 0 0 {name=l6 sig_type=std_logic lab=pa}
N 1800 -600 2400 -600 {lab=bias_comp}
C {capa.sym} 2000 -570 0 0 {name=cw_bias_comp
m=1
value=30f}
T {estimated wire load} 2030 -542 0 0 0.2 0.2 {}
N 2100 -550 2400 -550 {lab=sbias}
C {capa.sym} 2300 -520 0 0 {name=cw_sbias
m=1
value=50f}
T {estimated wire load} 2330 -492 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -850 0 0 {name=MC0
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
T {bit 0: 1 unit,
L=12: matching} 2810 -822 0 0 0.2 0.2 {}
N 2800 -850 2800 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -650 0 0 {name=MSO0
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
T {W=1: smallest
switch used} 2670 -712 0 0 0.2 0.2 {}
N 2660 -650 2720 -650 {lab=vdda}
C {lab_pin.sym} 2720 -650 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -650 0 1 {name=MSD0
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
T {dump,
same as MSO0} 2930 -712 0 1 0.2 0.2 {}
N 2940 -650 2880 -650 {lab=vdda}
C {lab_pin.sym} 2880 -650 0 0 {name=l10 sig_type=std_logic lab=vdda}
N 2800 -820 2800 -740 {lab=x0}
N 2800 -740 2660 -740 {lab=x0}
N 2660 -740 2660 -680 {lab=x0}
N 2800 -740 2940 -740 {lab=x0}
N 2940 -740 2940 -680 {lab=x0}
C {lab_wire.sym} 2800 -780 0 0 {name=l11 sig_type=std_logic lab=x0}
N 2660 -620 2660 -560 {lab=nbias}
N 2620 -650 2580 -650 {lab=cb[0]}
C {lab_pin.sym} 2580 -650 0 0 {name=l12 sig_type=std_logic lab=cb[0]}
N 2980 -650 3020 -650 {lab=cp[0]}
C {lab_pin.sym} 3020 -650 0 1 {name=l13 sig_type=std_logic lab=cp[0]}
N 2940 -620 2940 0 {lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 3430 -850 0 0 {name=MC1[1:0]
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
T {bit 1: 2 units,
L=12: matching} 3460 -822 0 0 0.2 0.2 {}
N 3450 -850 3450 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3290 -650 0 0 {name=MSO1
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
T {W=1: smallest
switch used} 3320 -712 0 0 0.2 0.2 {}
N 3310 -650 3370 -650 {lab=vdda}
C {lab_pin.sym} 3370 -650 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3610 -650 0 1 {name=MSD1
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
T {dump,
same as MSO1} 3580 -712 0 1 0.2 0.2 {}
N 3590 -650 3530 -650 {lab=vdda}
C {lab_pin.sym} 3530 -650 0 0 {name=l15 sig_type=std_logic lab=vdda}
N 3450 -820 3450 -740 {lab=x1}
N 3450 -740 3310 -740 {lab=x1}
N 3310 -740 3310 -680 {lab=x1}
N 3450 -740 3590 -740 {lab=x1}
N 3590 -740 3590 -680 {lab=x1}
C {lab_wire.sym} 3450 -780 0 0 {name=l16 sig_type=std_logic lab=x1}
N 3310 -620 3310 -560 {lab=nbias}
N 3270 -650 3230 -650 {lab=cb[1]}
C {lab_pin.sym} 3230 -650 0 0 {name=l17 sig_type=std_logic lab=cb[1]}
N 3630 -650 3670 -650 {lab=cp[1]}
C {lab_pin.sym} 3670 -650 0 1 {name=l18 sig_type=std_logic lab=cp[1]}
N 3590 -620 3590 0 {lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4080 -850 0 0 {name=MC2[3:0]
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
T {bit 2: 4 units,
L=12: matching} 4110 -822 0 0 0.2 0.2 {}
N 4100 -850 4100 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3940 -650 0 0 {name=MSO2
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
T {W=1: smallest
switch used} 3970 -712 0 0 0.2 0.2 {}
N 3960 -650 4020 -650 {lab=vdda}
C {lab_pin.sym} 4020 -650 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 4260 -650 0 1 {name=MSD2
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
T {dump,
same as MSO2} 4230 -712 0 1 0.2 0.2 {}
N 4240 -650 4180 -650 {lab=vdda}
C {lab_pin.sym} 4180 -650 0 0 {name=l20 sig_type=std_logic lab=vdda}
N 4100 -820 4100 -740 {lab=x2}
N 4100 -740 3960 -740 {lab=x2}
N 3960 -740 3960 -680 {lab=x2}
N 4100 -740 4240 -740 {lab=x2}
N 4240 -740 4240 -680 {lab=x2}
C {lab_wire.sym} 4100 -780 0 0 {name=l21 sig_type=std_logic lab=x2}
N 3960 -620 3960 -560 {lab=nbias}
N 3920 -650 3880 -650 {lab=cb[2]}
C {lab_pin.sym} 3880 -650 0 0 {name=l22 sig_type=std_logic lab=cb[2]}
N 4280 -650 4320 -650 {lab=cp[2]}
C {lab_pin.sym} 4320 -650 0 1 {name=l23 sig_type=std_logic lab=cp[2]}
N 4240 -620 4240 0 {lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 4730 -850 0 0 {name=MC3[7:0]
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
T {bit 3: 8 units,
L=12: matching} 4760 -822 0 0 0.2 0.2 {}
N 4750 -850 4750 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 4590 -650 0 0 {name=MSO3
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
T {W=1: on-switch at
about 8 units/um} 4620 -712 0 0 0.2 0.2 {}
N 4610 -650 4670 -650 {lab=vdda}
C {lab_pin.sym} 4670 -650 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 4910 -650 0 1 {name=MSD3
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
T {dump,
same as MSO3} 4880 -712 0 1 0.2 0.2 {}
N 4890 -650 4830 -650 {lab=vdda}
C {lab_pin.sym} 4830 -650 0 0 {name=l25 sig_type=std_logic lab=vdda}
N 4750 -820 4750 -740 {lab=x3}
N 4750 -740 4610 -740 {lab=x3}
N 4610 -740 4610 -680 {lab=x3}
N 4750 -740 4890 -740 {lab=x3}
N 4890 -740 4890 -680 {lab=x3}
C {lab_wire.sym} 4750 -780 0 0 {name=l26 sig_type=std_logic lab=x3}
N 4610 -620 4610 -560 {lab=nbias}
N 4570 -650 4530 -650 {lab=cb[3]}
C {lab_pin.sym} 4530 -650 0 0 {name=l27 sig_type=std_logic lab=cb[3]}
N 4930 -650 4970 -650 {lab=cp[3]}
C {lab_pin.sym} 4970 -650 0 1 {name=l28 sig_type=std_logic lab=cp[3]}
N 4890 -620 4890 0 {lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 5380 -850 0 0 {name=MC4[15:0]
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
T {bit 4: 16 units,
L=12: matching} 5410 -822 0 0 0.2 0.2 {}
N 5400 -850 5400 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 5240 -650 0 0 {name=MSO4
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
T {W=2: on-switch at
about 8 units/um} 5270 -712 0 0 0.2 0.2 {}
N 5260 -650 5320 -650 {lab=vdda}
C {lab_pin.sym} 5320 -650 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 5560 -650 0 1 {name=MSD4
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
T {dump,
same as MSO4} 5530 -712 0 1 0.2 0.2 {}
N 5540 -650 5480 -650 {lab=vdda}
C {lab_pin.sym} 5480 -650 0 0 {name=l30 sig_type=std_logic lab=vdda}
N 5400 -820 5400 -740 {lab=x4}
N 5400 -740 5260 -740 {lab=x4}
N 5260 -740 5260 -680 {lab=x4}
N 5400 -740 5540 -740 {lab=x4}
N 5540 -740 5540 -680 {lab=x4}
C {lab_wire.sym} 5400 -780 0 0 {name=l31 sig_type=std_logic lab=x4}
N 5260 -620 5260 -560 {lab=nbias}
N 5220 -650 5180 -650 {lab=cb[4]}
C {lab_pin.sym} 5180 -650 0 0 {name=l32 sig_type=std_logic lab=cb[4]}
N 5580 -650 5620 -650 {lab=cp[4]}
C {lab_pin.sym} 5620 -650 0 1 {name=l33 sig_type=std_logic lab=cp[4]}
N 5540 -620 5540 0 {lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 6030 -850 0 0 {name=MC5[31:0]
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
T {bit 5: 32 units,
L=12: matching} 6060 -822 0 0 0.2 0.2 {}
N 6050 -850 6050 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 5890 -650 0 0 {name=MSO5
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
T {W=4: on-switch at
about 8 units/um} 5920 -712 0 0 0.2 0.2 {}
N 5910 -650 5970 -650 {lab=vdda}
C {lab_pin.sym} 5970 -650 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 6210 -650 0 1 {name=MSD5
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
T {dump,
same as MSO5} 6180 -712 0 1 0.2 0.2 {}
N 6190 -650 6130 -650 {lab=vdda}
C {lab_pin.sym} 6130 -650 0 0 {name=l35 sig_type=std_logic lab=vdda}
N 6050 -820 6050 -740 {lab=x5}
N 6050 -740 5910 -740 {lab=x5}
N 5910 -740 5910 -680 {lab=x5}
N 6050 -740 6190 -740 {lab=x5}
N 6190 -740 6190 -680 {lab=x5}
C {lab_wire.sym} 6050 -780 0 0 {name=l36 sig_type=std_logic lab=x5}
N 5910 -620 5910 -560 {lab=nbias}
N 5870 -650 5830 -650 {lab=cb[5]}
C {lab_pin.sym} 5830 -650 0 0 {name=l37 sig_type=std_logic lab=cb[5]}
N 6230 -650 6270 -650 {lab=cp[5]}
C {lab_pin.sym} 6270 -650 0 1 {name=l38 sig_type=std_logic lab=cp[5]}
N 6190 -620 6190 0 {lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 6680 -850 0 0 {name=MC6[63:0]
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
T {bit 6: 64 units,
L=12: matching} 6710 -822 0 0 0.2 0.2 {}
N 6700 -850 6700 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 6540 -650 0 0 {name=MSO6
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
T {W=8: on-switch at
about 8 units/um} 6570 -712 0 0 0.2 0.2 {}
N 6560 -650 6620 -650 {lab=vdda}
C {lab_pin.sym} 6620 -650 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 6860 -650 0 1 {name=MSD6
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
T {dump,
same as MSO6} 6830 -712 0 1 0.2 0.2 {}
N 6840 -650 6780 -650 {lab=vdda}
C {lab_pin.sym} 6780 -650 0 0 {name=l40 sig_type=std_logic lab=vdda}
N 6700 -820 6700 -740 {lab=x6}
N 6700 -740 6560 -740 {lab=x6}
N 6560 -740 6560 -680 {lab=x6}
N 6700 -740 6840 -740 {lab=x6}
N 6840 -740 6840 -680 {lab=x6}
C {lab_wire.sym} 6700 -780 0 0 {name=l41 sig_type=std_logic lab=x6}
N 6560 -620 6560 -560 {lab=nbias}
N 6520 -650 6480 -650 {lab=cb[6]}
C {lab_pin.sym} 6480 -650 0 0 {name=l42 sig_type=std_logic lab=cb[6]}
N 6880 -650 6920 -650 {lab=cp[6]}
C {lab_pin.sym} 6920 -650 0 1 {name=l43 sig_type=std_logic lab=cp[6]}
N 6840 -620 6840 0 {lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 7330 -850 0 0 {name=MCB[73:0]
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
T {base: 74 units,
L=12: matching} 7360 -822 0 0 0.2 0.2 {}
N 7350 -850 7350 -880 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 7190 -650 0 0 {name=MSB
L=0.15
W=9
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
T {W=9: always on, same
density as the bit switches} 7220 -712 0 0 0.2 0.2 {}
N 7210 -650 7270 -650 {lab=vdda}
C {lab_pin.sym} 7270 -650 0 1 {name=l44 sig_type=std_logic lab=vdda}
N 7350 -820 7350 -740 {lab=xb}
N 7350 -740 7210 -740 {lab=xb}
N 7210 -740 7210 -680 {lab=xb}
C {lab_wire.sym} 7350 -780 0 0 {name=l45 sig_type=std_logic lab=xb}
N 7210 -620 7210 -560 {lab=nbias}
N 7170 -650 7130 -650 {lab=vssa}
C {lab_pin.sym} 7130 -650 0 0 {name=l46 sig_type=std_logic lab=vssa}
N 1140 -850 1140 -920 {lab=pg}
N 2760 -850 2740 -850 {lab=pg}
N 2740 -850 2740 -920 {lab=pg}
N 3410 -850 3390 -850 {lab=pg}
N 3390 -850 3390 -920 {lab=pg}
N 4060 -850 4040 -850 {lab=pg}
N 4040 -850 4040 -920 {lab=pg}
N 4710 -850 4690 -850 {lab=pg}
N 4690 -850 4690 -920 {lab=pg}
N 5360 -850 5340 -850 {lab=pg}
N 5340 -850 5340 -920 {lab=pg}
N 6010 -850 5990 -850 {lab=pg}
N 5990 -850 5990 -920 {lab=pg}
N 6660 -850 6640 -850 {lab=pg}
N 6640 -850 6640 -920 {lab=pg}
N 7310 -850 7290 -850 {lab=pg}
N 7290 -850 7290 -920 {lab=pg}
N 1140 -920 7290 -920 {lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} 7980 -300 0 0 {name=MNO[8:0]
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
T {9 units W=1 L=1: core tails
are 8 and 1 such units} 8010 -272 0 0 0.2 0.2 {}
N 8000 -300 8000 -270 {lab=vssa}
N 2660 -560 8400 -560 {lab=nbias}
N 7960 -300 7940 -300 {lab=nbias}
N 7940 -300 7940 -350 {lab=nbias}
N 7940 -350 8000 -350 {lab=nbias}
N 8000 -350 8000 -330 {lab=nbias}
N 8000 -560 8000 -350 {lab=nbias}
C {capa.sym} 8200 -530 0 0 {name=cw_nbias
m=1
value=100f}
T {estimated wire load} 8230 -502 0 0 0.2 0.2 {}
N 0 -1000 8400 -1000 {lab=vdda}
N 0 0 8400 0 {lab=vssa}
N 200 -480 200 -1000 {lab=vdda}
N 500 -480 500 -1000 {lab=vdda}
N 1200 -880 1200 -1000 {lab=vdda}
N 1500 -880 1500 -1000 {lab=vdda}
N 1800 -880 1800 -1000 {lab=vdda}
N 2100 -880 2100 -1000 {lab=vdda}
N 2800 -880 2800 -1000 {lab=vdda}
N 3450 -880 3450 -1000 {lab=vdda}
N 4100 -880 4100 -1000 {lab=vdda}
N 4750 -880 4750 -1000 {lab=vdda}
N 5400 -880 5400 -1000 {lab=vdda}
N 6050 -880 6050 -1000 {lab=vdda}
N 6700 -880 6700 -1000 {lab=vdda}
N 7350 -880 7350 -1000 {lab=vdda}
N 200 -270 200 0 {lab=vssa}
N 500 -270 500 0 {lab=vssa}
N 900 -270 900 0 {lab=vssa}
N 1200 -270 1200 0 {lab=vssa}
N 1500 -270 1500 0 {lab=vssa}
N 1800 -270 1800 0 {lab=vssa}
N 2100 -270 2100 0 {lab=vssa}
N 8000 -270 8000 0 {lab=vssa}
N 760 -460 760 0 {lab=vssa}
N 2000 -540 2000 0 {lab=vssa}
N 2300 -490 2300 0 {lab=vssa}
N 8200 -500 8200 0 {lab=vssa}
T {taphase_dac} -40 -1170 0 0 0.6 0.6 {}
T {I(nbias) = iref * (74 + code) / 112} -40 -1120 0 0 0.35 0.35 {}
T {Generated by xschem/gen/taphase_dac.tcl, edit the script and run make schematics} -40 -1085 0 0 0.25 0.25 {}
