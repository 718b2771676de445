v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -520 0 1 {name=p24 lab=vdda}
C {iopin.sym} 0 100 0 1 {name=p25 lab=vssa}
C {ipin.sym} 980 -420 0 0 {name=p22 lab=en}
C {ipin.sym} 1000 -200 0 0 {name=p21 lab=enb}
C {ipin.sym} 0 30 0 0 {name=p23 lab=sbias}
C {ipin.sym} 0 -200 0 0 {name=p19 lab=vmid}
C {ipin.sym} 1160 -150 0 1 {name=p10 lab=vkick}
C {ipin.sym} 1020 -240 0 1 {name=p20 lab=inp}
C {opin.sym} 1320 -300 0 0 {name=p18 lab=out}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 -150 0 0 {name=RIN
L=525
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
T {3 MOhm: with CI sets unity gain
near 300 kHz, under f0/50} 990 -122 0 0 0.2 0.2 {}
N 940 -150 900 -150 {lab=vssa}
C {lab_pin.sym} 900 -150 0 0 {name=l1 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 260 -200 0 0 {name=MI1
L=4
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
T {W=4 L=4: 0.8 mV offset sigma} 290 -172 0 0 0.2 0.2 {}
N 280 -200 340 -200 {lab=vssa}
C {lab_pin.sym} 340 -200 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 640 -200 0 1 {name=MI2
L=4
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
T {same as MI1} 610 -172 0 1 0.2 0.2 {}
N 620 -200 560 -200 {lab=vssa}
C {lab_pin.sym} 560 -200 0 0 {name=l3 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 430 -50 0 0 {name=MIT[1:0]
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
T {2 sbias units: 2 uA for CI
against a 1 V pin error} 460 -22 0 0 0.2 0.2 {}
N 450 -50 450 -20 {lab=vssa}
N 280 -170 280 -140 {lab=itail}
N 280 -140 620 -140 {lab=itail}
N 620 -140 620 -170 {lab=itail}
N 450 -80 450 -140 {lab=itail}
C {lab_wire.sym} 340 -140 0 0 {name=l4 sig_type=std_logic lab=itail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 1 {name=MI3
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {low threshold: d1 near 1.3 V keeps
the pair in saturation up to a 1.8 V input} 270 -372 0 1 0.2 0.2 {}
N 280 -400 280 -430 {lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MI4
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {same as MI3} 630 -372 0 0 0.2 0.2 {}
N 620 -400 620 -430 {lab=vdda}
N 320 -400 580 -400 {lab=d1}
N 340 -400 340 -350 {lab=d1}
N 340 -350 280 -350 {lab=d1}
N 280 -350 280 -370 {lab=d1}
N 280 -230 280 -350 {lab=d1}
C {lab_wire.sym} 280 -300 0 0 {name=l5 sig_type=std_logic lab=d1}
N 620 -230 620 -370 {lab=vo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -240 0 0 {name=CI model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
T {1.6 pF} 830 -204 0 0 0.2 0.2 {}
N 620 -300 1080 -300 {lab=vo}
N 800 -300 800 -270 {lab=vo}
C {lab_wire.sym} 700 -300 0 0 {name=l6 sig_type=std_logic lab=vo}
N 800 -210 800 -200 {lab=vn}
N 800 -200 660 -200 {lab=vn}
N 960 -120 960 -100 {lab=vn}
N 960 -100 800 -100 {lab=vn}
N 800 -100 800 -200 {lab=vn}
C {lab_wire.sym} 880 -100 0 0 {name=l7 sig_type=std_logic lab=vn}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -200 0 0 {name=MPN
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
T {preset switches} 1090 -172 0 0 0.2 0.2 {}
N 1080 -200 1140 -200 {lab=vssa}
C {lab_pin.sym} 1140 -200 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -420 0 0 {name=MPP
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
N 1080 -420 1140 -420 {lab=vdda}
C {lab_pin.sym} 1140 -420 0 1 {name=l9 sig_type=std_logic lab=vdda}
N 1080 -390 1080 -230 {lab=vo}
N 1080 -170 1080 -150 {lab=vkick}
N 1080 -150 1160 -150 {lab=vkick}
N 1080 -450 1120 -450 {lab=vkick}
C {lab_pin.sym} 1120 -450 0 1 {name=l11 sig_type=std_logic lab=vkick}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MA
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
T {W=4 L=1: low VGS keeps the tail
in saturation at ss_cold} 1330 -172 0 0 0.2 0.2 {}
N 1320 -200 1380 -200 {lab=vssa}
C {lab_pin.sym} 1380 -200 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 1 {name=MB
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
T {same as MA} 1650 -172 0 1 0.2 0.2 {}
N 1660 -200 1600 -200 {lab=vssa}
C {lab_pin.sym} 1600 -200 0 0 {name=l13 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1470 -50 0 0 {name=MK[11:0]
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
T {12 sbias units: +-13 uA} 1500 -22 0 0 0.2 0.2 {}
N 1490 -50 1490 -20 {lab=vssa}
N 1320 -170 1320 -140 {lab=ttail}
N 1320 -140 1660 -140 {lab=ttail}
N 1660 -140 1660 -170 {lab=ttail}
N 1490 -80 1490 -140 {lab=ttail}
C {lab_wire.sym} 1400 -140 0 0 {name=l14 sig_type=std_logic lab=ttail}
N 1280 -200 1240 -200 {lab=vkick}
C {lab_pin.sym} 1240 -200 0 0 {name=l15 sig_type=std_logic lab=vkick}
N 1700 -200 1740 -200 {lab=vo}
C {lab_pin.sym} 1740 -200 0 1 {name=l16 sig_type=std_logic lab=vo}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -420 0 0 {name=MPD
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
T {W=4 L=1: a fast mirror,
little drain on the pin} 1670 -392 0 0 0.2 0.2 {}
N 1660 -420 1660 -450 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -420 0 1 {name=MPO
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
T {same as MPD} 1310 -392 0 1 0.2 0.2 {}
N 1320 -420 1320 -450 {lab=vdda}
N 1620 -420 1600 -420 {lab=xb}
N 1600 -420 1600 -370 {lab=xb}
N 1600 -370 1660 -370 {lab=xb}
N 1660 -370 1660 -390 {lab=xb}
N 1660 -230 1660 -370 {lab=xb}
C {lab_wire.sym} 1660 -300 0 0 {name=l17 sig_type=std_logic lab=xb}
N 1620 -420 1360 -420 {lab=xb}
N 1320 -390 1320 -230 {lab=out}
N 240 -200 0 -200 {lab=vmid}
N 960 -180 960 -240 {lab=inp}
N 960 -240 1020 -240 {lab=inp}
N 1040 -200 1000 -200 {lab=enb}
N 1040 -420 980 -420 {lab=en}
N 410 -50 390 -50 {lab=sbias}
N 390 -50 390 30 {lab=sbias}
N 390 30 0 30 {lab=sbias}
N 1450 -50 1430 -50 {lab=sbias}
N 1430 -50 1430 30 {lab=sbias}
N 1430 30 390 30 {lab=sbias}
N 0 -520 1900 -520 {lab=vdda}
N 0 100 1900 100 {lab=vssa}
N 280 -430 280 -520 {lab=vdda}
N 620 -430 620 -520 {lab=vdda}
N 1660 -450 1660 -520 {lab=vdda}
N 1320 -450 1320 -520 {lab=vdda}
N 450 -20 450 100 {lab=vssa}
N 1490 -20 1490 100 {lab=vssa}
T {taphase_pin_servo} -40 -690 0 0 0.6 0.6 {}
T {sensor pin DC servo: integrates the pin against vmid through RIN on CI, trims out by +-6 sbias units} -40 -640 0 0 0.35 0.35 {}
T {Generated by xschem/gen/taphase_pin_servo.tcl, edit the script and run make schematics} -40 -605 0 0 0.25 0.25 {}
