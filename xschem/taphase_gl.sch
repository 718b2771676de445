v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -480 0 1 {name=p11 lab=vdda}
C {iopin.sym} 0 160 0 1 {name=p12 lab=vssa}
C {iopin.sym} 0 -290 0 1 {name=p8 lab=a}
C {ipin.sym} 0 -60 0 0 {name=p9 lab=vmid}
C {ipin.sym} 0 100 0 0 {name=p10 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M1[3:0]
L=0.5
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
T {4:1 with M2: multi-tanh,
about 3x the range of a pair} 230 -212 0 0 0.2 0.2 {}
N 220 -150 280 -150 {lab=vssa}
C {lab_pin.sym} 280 -150 0 1 {name=l1 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 560 -150 0 1 {name=M2
L=0.5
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
T {1 unit, W=1.5 L=0.5} 530 -212 0 1 0.2 0.2 {}
N 540 -150 480 -150 {lab=vssa}
C {lab_pin.sym} 480 -150 0 0 {name=l2 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 860 -150 0 0 {name=M4[3:0]
L=0.5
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
T {4 units, mirror of M1} 890 -212 0 0 0.2 0.2 {}
N 880 -150 940 -150 {lab=vssa}
C {lab_pin.sym} 940 -150 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -150 0 1 {name=M3
L=0.5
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
T {1 unit, W=1.5 L=0.5} 1190 -212 0 1 0.2 0.2 {}
N 1200 -150 1140 -150 {lab=vssa}
C {lab_pin.sym} 1140 -150 0 0 {name=l4 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 360 20 0 0 {name=M5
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
T {1 unit each: k about 0.17} 390 48 0 0 0.2 0.2 {}
N 380 20 380 50 {lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1020 20 0 0 {name=M6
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
T {same as M5} 1050 48 0 0 0.2 0.2 {}
N 1040 20 1040 50 {lab=vssa}
N 220 -120 220 -90 {lab=tail1}
N 220 -90 540 -90 {lab=tail1}
N 540 -90 540 -120 {lab=tail1}
N 380 -10 380 -90 {lab=tail1}
C {lab_wire.sym} 300 -90 0 0 {name=l5 sig_type=std_logic lab=tail1}
N 880 -120 880 -90 {lab=tail2}
N 880 -90 1200 -90 {lab=tail2}
N 1200 -90 1200 -120 {lab=tail2}
N 1040 -10 1040 -90 {lab=tail2}
C {lab_wire.sym} 960 -90 0 0 {name=l6 sig_type=std_logic lab=tail2}
C {sky130_fd_pr/pfet_01v8.sym} 560 -400 0 1 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
T {L=0.5: returns the vmid-side
current into a} 530 -372 0 1 0.2 0.2 {}
N 540 -400 540 -430 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -400 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
T {same as M7} 1210 -372 0 0 0.2 0.2 {}
N 1200 -400 1200 -430 {lab=vdda}
N 580 -400 1160 -400 {lab=dv}
N 600 -400 600 -350 {lab=dv}
N 600 -350 540 -350 {lab=dv}
N 540 -350 540 -370 {lab=dv}
N 540 -180 540 -350 {lab=dv}
N 880 -180 880 -230 {lab=dv}
N 880 -230 540 -230 {lab=dv}
C {lab_wire.sym} 700 -230 0 0 {name=l7 sig_type=std_logic lab=dv}
N 1240 -150 1260 -150 {lab=a}
N 1260 -150 1260 -200 {lab=a}
N 1260 -200 1200 -200 {lab=a}
N 1200 -200 1200 -180 {lab=a}
N 1200 -200 1200 -370 {lab=a}
N 180 -150 160 -150 {lab=a}
N 160 -150 160 -200 {lab=a}
N 160 -200 220 -200 {lab=a}
N 220 -200 220 -180 {lab=a}
N 0 -290 220 -290 {lab=a}
N 220 -290 220 -200 {lab=a}
N 1200 -290 220 -290 {lab=a}
N 580 -150 840 -150 {lab=vmid}
N 710 -150 710 -60 {lab=vmid}
N 710 -60 0 -60 {lab=vmid}
N 340 20 320 20 {lab=nbias}
N 320 20 320 100 {lab=nbias}
N 320 100 0 100 {lab=nbias}
N 1000 20 980 20 {lab=nbias}
N 980 20 980 100 {lab=nbias}
N 980 100 320 100 {lab=nbias}
N 0 -480 1280 -480 {lab=vdda}
N 0 160 1280 160 {lab=vssa}
N 540 -430 540 -480 {lab=vdda}
N 1200 -430 1200 -480 {lab=vdda}
N 380 50 380 160 {lab=vssa}
N 1040 50 1040 160 {lab=vssa}
T {taphase_gl} -40 -650 0 0 0.6 0.6 {}
T {gain limiter: multi-tanh doublet from a to vmid, current returned into a} -40 -600 0 0 0.35 0.35 {}
T {Generated by xschem/gen/taphase_gl.tcl, edit the script and run make schematics} -40 -565 0 0 0.25 0.25 {}
