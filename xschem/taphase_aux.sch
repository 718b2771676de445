v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -540 0 1 {name=p16 lab=vdda}
C {iopin.sym} 0 100 0 1 {name=p17 lab=vssa}
C {ipin.sym} 0 30 0 0 {name=p12 lab=nbias}
C {ipin.sym} 0 -200 0 0 {name=p10 lab=vagc}
C {ipin.sym} 0 -110 0 0 {name=p11 lab=vmid}
C {ipin.sym} 1100 -110 0 0 {name=p13 lab=inp}
C {ipin.sym} 2000 -110 0 1 {name=p14 lab=inn}
C {opin.sym} 2000 -300 0 0 {name=p15 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 260 -200 0 0 {name=MS1
L=0.5
W=6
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
T {W=6 L=0.5: weak inversion like the main
pair, full steer in about 150 mV} 290 -172 0 0 0.2 0.2 {}
N 280 -200 340 -200 {lab=vssa}
C {lab_pin.sym} 340 -200 0 1 {name=l1 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 640 -200 0 1 {name=MS2
L=0.5
W=6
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
T {same as MS1} 610 -172 0 1 0.2 0.2 {}
N 620 -200 560 -200 {lab=vssa}
C {lab_pin.sym} 560 -200 0 0 {name=l2 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 430 -50 0 0 {name=MST[2:0]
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
T {3 nbias units: the aux tail reaches
3/8 of the main tail} 460 -22 0 0 0.2 0.2 {}
N 450 -50 450 -20 {lab=vssa}
N 280 -170 280 -140 {lab=cs}
N 280 -140 620 -140 {lab=cs}
N 620 -140 620 -170 {lab=cs}
N 450 -80 450 -140 {lab=cs}
C {lab_wire.sym} 340 -140 0 0 {name=l3 sig_type=std_logic lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 640 -420 0 1 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
T {W=2 L=1: 1:1 copy} 610 -392 0 1 0.2 0.2 {}
N 620 -420 620 -450 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 940 -420 0 0 {name=MP2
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
model=pfet_01v8
spiceprefix=X
}
T {same as MP1} 970 -392 0 0 0.2 0.2 {}
N 960 -420 960 -450 {lab=vdda}
N 660 -420 920 -420 {lab=sp}
N 680 -420 680 -370 {lab=sp}
N 680 -370 620 -370 {lab=sp}
N 620 -370 620 -390 {lab=sp}
N 620 -230 620 -370 {lab=sp}
C {lab_wire.sym} 620 -300 0 0 {name=l4 sig_type=std_logic lab=sp}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 1 {name=MN1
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
T {nbias unit size, so the aux tail
copies it 1:1} 1070 -22 0 1 0.2 0.2 {}
N 1080 -50 1080 -20 {lab=vssa}
N 960 -390 960 -300 {lab=sn}
N 960 -300 1080 -300 {lab=sn}
N 1080 -300 1080 -80 {lab=sn}
C {lab_wire.sym} 1020 -300 0 0 {name=l5 sig_type=std_logic lab=sn}
N 1120 -50 1160 -50 {lab=sn}
N 1160 -50 1160 -100 {lab=sn}
N 1160 -100 1080 -100 {lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -200 0 0 {name=MA1
L=0.5
W=6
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
T {W=6 L=0.5: the main pair's current density
at 3/8 of its tail, so Gaux/Gm holds over the code} 1490 -172 0 0 0.2 0.2 {}
N 1480 -200 1540 -200 {lab=vssa}
C {lab_pin.sym} 1540 -200 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -200 0 1 {name=MA2
L=0.5
W=6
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
T {same as MA1} 1810 -172 0 1 0.2 0.2 {}
N 1820 -200 1760 -200 {lab=vssa}
C {lab_pin.sym} 1760 -200 0 0 {name=l7 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -50 0 0 {name=MN2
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
T {aux tail, same as MN1} 1680 -22 0 0 0.2 0.2 {}
N 1670 -50 1670 -20 {lab=vssa}
N 1480 -170 1480 -140 {lab=atail}
N 1480 -140 1820 -140 {lab=atail}
N 1820 -140 1820 -170 {lab=atail}
N 1670 -80 1670 -140 {lab=atail}
C {lab_wire.sym} 1540 -140 0 0 {name=l8 sig_type=std_logic lab=atail}
N 1140 -50 1140 20 {lab=sn}
N 1140 20 1580 20 {lab=sn}
N 1580 20 1580 -50 {lab=sn}
N 1580 -50 1630 -50 {lab=sn}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -420 0 1 {name=MA3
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
model=pfet_01v8
spiceprefix=X
}
T {W=1 L=0.3: the main mirror's density,
its pole far above f0} 1470 -392 0 1 0.2 0.2 {}
N 1480 -420 1480 -450 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -420 0 0 {name=MA4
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
model=pfet_01v8
spiceprefix=X
}
T {same as MA3} 1830 -392 0 0 0.2 0.2 {}
N 1820 -420 1820 -450 {lab=vdda}
N 1520 -420 1780 -420 {lab=da}
N 1540 -420 1540 -370 {lab=da}
N 1540 -370 1480 -370 {lab=da}
N 1480 -370 1480 -390 {lab=da}
N 1480 -230 1480 -370 {lab=da}
C {lab_wire.sym} 1480 -300 0 0 {name=l9 sig_type=std_logic lab=da}
N 1820 -230 1820 -390 {lab=out}
N 240 -200 0 -200 {lab=vagc}
N 660 -200 700 -200 {lab=vmid}
N 700 -200 700 -110 {lab=vmid}
N 700 -110 0 -110 {lab=vmid}
N 410 -50 390 -50 {lab=nbias}
N 390 -50 390 30 {lab=nbias}
N 390 30 0 30 {lab=nbias}
N 1440 -200 1400 -200 {lab=inp}
N 1400 -200 1400 -110 {lab=inp}
N 1400 -110 1100 -110 {lab=inp}
N 1860 -200 1900 -200 {lab=inn}
N 1900 -200 1900 -110 {lab=inn}
N 1900 -110 2000 -110 {lab=inn}
N 1820 -300 2000 -300 {lab=out}
N 0 -540 2000 -540 {lab=vdda}
N 0 100 2000 100 {lab=vssa}
N 280 -230 280 -540 {lab=vdda}
N 620 -450 620 -540 {lab=vdda}
N 960 -450 960 -540 {lab=vdda}
N 1480 -450 1480 -540 {lab=vdda}
N 1820 -450 1820 -540 {lab=vdda}
N 450 -20 450 100 {lab=vssa}
N 1080 -20 1080 100 {lab=vssa}
N 1670 -20 1670 100 {lab=vssa}
T {taphase_aux} -40 -710 0 0 0.6 0.6 {}
T {auxiliary transconductor: +g(inp - inn) into out, its tail steered by vagc} -40 -660 0 0 0.35 0.35 {}
T {Generated by xschem/gen/taphase_aux.tcl, edit the script and run make schematics} -40 -625 0 0 0.25 0.25 {}
