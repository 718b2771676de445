v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -520 0 1 {name=p27 lab=vdda}
C {iopin.sym} 0 100 0 1 {name=p28 lab=vssa}
C {ipin.sym} 980 -420 0 0 {name=p25 lab=en}
C {ipin.sym} 1000 -200 0 0 {name=p24 lab=enb}
C {ipin.sym} 0 30 0 0 {name=p26 lab=sbias}
C {ipin.sym} 1160 -150 0 1 {name=p10 lab=vkick}
C {ipin.sym} 1020 -240 0 1 {name=p23 lab=inp}
C {ipin.sym} 0 -200 0 0 {name=p22 lab=inn}
C {opin.sym} 1420 -320 0 0 {name=p17 lab=outp}
C {opin.sym} 1760 -320 0 0 {name=p18 lab=outn}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 -150 0 0 {name=RIN
L=525
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
T {3 MOhm: with CI sets unity gain
under f0/50} 990 -122 0 0 0.2 0.2 {}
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
against a 1 V error} 460 -22 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -240 0 0 {name=CI model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
T {1.2 pF} 830 -204 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MT1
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
in saturation at ss_cold} 1430 -172 0 0 0.2 0.2 {}
N 1420 -200 1480 -200 {lab=vssa}
C {lab_pin.sym} 1480 -200 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -200 0 1 {name=MT2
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
T {same as MT1} 1750 -172 0 1 0.2 0.2 {}
N 1760 -200 1700 -200 {lab=vssa}
C {lab_pin.sym} 1700 -200 0 0 {name=l13 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1570 -50 0 0 {name=MTT[5:0]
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
T {6 sbias units: +-6.6 uA,
+-26 uA at a pin} 1600 -22 0 0 0.2 0.2 {}
N 1590 -50 1590 -20 {lab=vssa}
N 1420 -170 1420 -140 {lab=ttail}
N 1420 -140 1760 -140 {lab=ttail}
N 1760 -140 1760 -170 {lab=ttail}
N 1590 -80 1590 -140 {lab=ttail}
C {lab_wire.sym} 1480 -140 0 0 {name=l14 sig_type=std_logic lab=ttail}
N 1380 -200 1340 -200 {lab=vo}
C {lab_pin.sym} 1340 -200 0 0 {name=l15 sig_type=std_logic lab=vo}
N 1800 -200 1840 -200 {lab=vkick}
C {lab_pin.sym} 1840 -200 0 1 {name=l16 sig_type=std_logic lab=vkick}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -440 0 0 {name=MSP[2:0]
L=4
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
T {3 units of MPB: half the tail} 1430 -412 0 0 0.2 0.2 {}
N 1420 -440 1420 -470 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -440 0 1 {name=MSN[2:0]
L=4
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
T {same as MSP} 1750 -412 0 1 0.2 0.2 {}
N 1760 -440 1760 -470 {lab=vdda}
N 1420 -230 1420 -410 {lab=outp}
N 1760 -230 1760 -410 {lab=outn}
N 1380 -440 1340 -440 {lab=pb}
C {lab_pin.sym} 1340 -440 0 0 {name=l19 sig_type=std_logic lab=pb}
N 1800 -440 1840 -440 {lab=pb}
C {lab_pin.sym} 1840 -440 0 1 {name=l20 sig_type=std_logic lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=MNB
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
T {one sbias unit} 2130 -172 0 0 0.2 0.2 {}
N 2120 -200 2120 -170 {lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -420 0 1 {name=MPB
L=4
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
T {W=1 L=4: source diode} 2110 -392 0 1 0.2 0.2 {}
N 2120 -420 2120 -450 {lab=vdda}
N 2160 -420 2180 -420 {lab=pb}
N 2180 -420 2180 -370 {lab=pb}
N 2180 -370 2120 -370 {lab=pb}
N 2120 -370 2120 -390 {lab=pb}
N 2120 -230 2120 -370 {lab=pb}
N 2120 -230 2080 -230 {lab=pb}
C {lab_pin.sym} 2080 -230 0 0 {name=l21 sig_type=std_logic lab=pb}
N 240 -200 0 -200 {lab=inn}
N 960 -180 960 -240 {lab=inp}
N 960 -240 1020 -240 {lab=inp}
N 1040 -200 1000 -200 {lab=enb}
N 1040 -420 980 -420 {lab=en}
N 410 -50 390 -50 {lab=sbias}
N 390 -50 390 30 {lab=sbias}
N 390 30 0 30 {lab=sbias}
N 1550 -50 1530 -50 {lab=sbias}
N 1530 -50 1530 30 {lab=sbias}
N 1530 30 390 30 {lab=sbias}
N 2080 -200 2040 -200 {lab=sbias}
N 2040 -200 2040 30 {lab=sbias}
N 2040 30 1530 30 {lab=sbias}
N 0 -520 2200 -520 {lab=vdda}
N 0 100 2200 100 {lab=vssa}
N 280 -430 280 -520 {lab=vdda}
N 620 -430 620 -520 {lab=vdda}
N 1420 -470 1420 -520 {lab=vdda}
N 1760 -470 1760 -520 {lab=vdda}
N 2120 -450 2120 -520 {lab=vdda}
N 450 -20 450 100 {lab=vssa}
N 1590 -20 1590 100 {lab=vssa}
N 2120 -170 2120 100 {lab=vssa}
T {taphase_balance} -40 -690 0 0 0.6 0.6 {}
T {sensor balance servo: integrates inp - inn through RIN on CI, steers 6 sbias units between outp and outn} -40 -640 0 0 0.35 0.35 {}
T {Generated by xschem/gen/taphase_balance.tcl, edit the script and run make schematics} -40 -605 0 0 0.25 0.25 {}
