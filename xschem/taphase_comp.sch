v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {taphase_comp} 0 -760 0 0 0.6 0.6 {}
T {out is high when inp > inn} 0 -700 0 0 0.35 0.35 {}
C {iopin.sym} 0 -620 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -590 0 0 {name=p2 lab=vssa}
C {ipin.sym} 0 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -530 0 0 {name=p4 lab=inn}
C {ipin.sym} 0 -500 0 0 {name=p5 lab=bias}
C {opin.sym} 0 -470 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M3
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
C {lab_pin.sym} 320 -280 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -220 0 1 {name=l8 sig_type=std_logic lab=d1}
C {lab_pin.sym} 280 -250 0 0 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 -250 0 1 {name=l10 sig_type=std_logic lab=vdda}
T {L=1: load mismatch, offset} 240 -205 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=M4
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
C {lab_pin.sym} 720 -280 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 -220 0 1 {name=l12 sig_type=std_logic lab=o1}
C {lab_pin.sym} 680 -250 0 0 {name=l13 sig_type=std_logic lab=d1}
C {lab_pin.sym} 720 -250 0 1 {name=l14 sig_type=std_logic lab=vdda}
T {same as M3} 640 -205 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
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
C {lab_pin.sym} 320 -30 0 1 {name=l15 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 30 0 1 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 0 0 1 {name=l18 sig_type=std_logic lab=vssa}
T {W=2 L=1: offset vs. input capacitance} 240 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2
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
C {lab_pin.sym} 720 -30 0 1 {name=l19 sig_type=std_logic lab=o1}
C {lab_pin.sym} 720 30 0 1 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 0 0 0 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 0 0 1 {name=l22 sig_type=std_logic lab=vssa}
T {same as M1} 640 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MT
L=1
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
C {lab_pin.sym} 520 220 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 280 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 480 250 0 0 {name=l25 sig_type=std_logic lab=bias}
C {lab_pin.sym} 520 250 0 1 {name=l26 sig_type=std_logic lab=vssa}
T {W=8 L=1: 20 uA tail from bias} 440 295 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=M5
L=0.5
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
C {lab_pin.sym} 1120 -280 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 -220 0 1 {name=l28 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1080 -250 0 0 {name=l29 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1120 -250 0 1 {name=l30 sig_type=std_logic lab=vdda}
T {W=0.5 L=0.5: small o1 load, trip for equal edge delays} 1040 -205 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=M6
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
C {lab_pin.sym} 1120 220 0 1 {name=l31 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1120 280 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1080 250 0 0 {name=l33 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1120 250 0 1 {name=l34 sig_type=std_logic lab=vssa}
T {W=2 L=1: 5 uA load} 1040 295 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_2.sym} 1500 0 0 0 {name=x1 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 0 0 0 {name=l35 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1540 0 0 1 {name=l36 sig_type=std_logic lab=out}
T {buf_2: rail-to-rail edges into a flop clock} 1440 45 0 0 0.25 0.25 {}
C {capa.sym} 1800 50 0 0 {name=cw_out
m=1
value=10f}
C {lab_pin.sym} 1800 20 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1800 80 0 1 {name=l38 sig_type=std_logic lab=vssa}
T {estimated wire load} 1740 95 0 0 0.25 0.25 {}
