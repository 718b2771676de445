v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -520 0 1 {name=p21 lab=vdda}
C {iopin.sym} 0 100 0 1 {name=p22 lab=vssa}
C {ipin.sym} 960 -420 0 0 {name=p11 lab=en}
C {ipin.sym} 960 -200 0 0 {name=p10 lab=enb}
C {ipin.sym} 0 30 0 0 {name=p17 lab=sbias}
C {ipin.sym} 2000 -60 0 1 {name=p18 lab=vmid}
C {ipin.sym} 0 -200 0 0 {name=p15 lab=inp}
C {ipin.sym} 0 -110 0 0 {name=p16 lab=inn}
C {opin.sym} 1420 -400 0 0 {name=p19 lab=outp}
C {opin.sym} 1760 -400 0 0 {name=p20 lab=outn}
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
T {W=4 L=4: 0.8 mV offset sigma,
no ring node on its gates} 290 -172 0 0 0.2 0.2 {}
N 280 -200 340 -200 {lab=vssa}
C {lab_pin.sym} 340 -200 0 1 {name=l1 sig_type=std_logic lab=vssa}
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
C {lab_pin.sym} 560 -200 0 0 {name=l2 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 430 -50 0 0 {name=MIT
L=8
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
T {W=0.42 L=8: about 1/20 of an sbias
unit, gm near 0.9 uS} 460 -22 0 0 0.2 0.2 {}
N 450 -50 450 -20 {lab=vssa}
N 280 -170 280 -140 {lab=itail}
N 280 -140 620 -140 {lab=itail}
N 620 -140 620 -170 {lab=itail}
N 450 -80 450 -140 {lab=itail}
C {lab_wire.sym} 340 -140 0 0 {name=l3 sig_type=std_logic lab=itail}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 1 {name=MI3
L=4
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
T {W=2 L=4: 2.1 mV offset sigma,
the larger share of the integrator's} 270 -372 0 1 0.2 0.2 {}
N 280 -400 280 -430 {lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MI4
L=4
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
T {same as MI3} 630 -372 0 0 0.2 0.2 {}
N 620 -400 620 -430 {lab=vdda}
N 320 -400 580 -400 {lab=xi}
N 340 -400 340 -350 {lab=xi}
N 340 -350 280 -350 {lab=xi}
N 280 -350 280 -370 {lab=xi}
N 280 -230 280 -350 {lab=xi}
C {lab_wire.sym} 280 -300 0 0 {name=l4 sig_type=std_logic lab=xi}
N 620 -230 620 -370 {lab=vs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -160 0 0 {name=CS model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
T {0.65 pF: unity gain under f0/50
with the 2-unit trim} 850 -124 0 0 0.2 0.2 {}
N 620 -300 820 -300 {lab=vs}
N 820 -300 820 -190 {lab=vs}
C {lab_wire.sym} 740 -300 0 0 {name=l5 sig_type=std_logic lab=vs}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -200 0 0 {name=MPN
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
T {preset switches} 1070 -172 0 0 0.2 0.2 {}
N 1060 -200 1120 -200 {lab=vssa}
C {lab_pin.sym} 1120 -200 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -420 0 0 {name=MPP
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
N 1060 -420 1120 -420 {lab=vdda}
C {lab_pin.sym} 1120 -420 0 1 {name=l7 sig_type=std_logic lab=vdda}
N 820 -300 1060 -300 {lab=vs}
N 1060 -300 1060 -230 {lab=vs}
N 1060 -390 1060 -300 {lab=vs}
N 1060 -170 1120 -170 {lab=vmid}
C {lab_pin.sym} 1120 -170 0 1 {name=l8 sig_type=std_logic lab=vmid}
N 1060 -450 1120 -450 {lab=vmid}
C {lab_pin.sym} 1120 -450 0 1 {name=l9 sig_type=std_logic lab=vmid}
N 1020 -200 960 -200 {lab=enb}
N 1020 -420 960 -420 {lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MT1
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
model=nfet_01v8
spiceprefix=X
}
T {L=4: low output conductance
on the sensor diodes} 1430 -172 0 0 0.2 0.2 {}
N 1420 -200 1480 -200 {lab=vssa}
C {lab_pin.sym} 1480 -200 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -200 0 1 {name=MT2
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
model=nfet_01v8
spiceprefix=X
}
T {same as MT1} 1750 -172 0 1 0.2 0.2 {}
N 1760 -200 1700 -200 {lab=vssa}
C {lab_pin.sym} 1700 -200 0 0 {name=l13 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1570 -50 0 0 {name=MTT[1:0]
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
T {2 sbias units: +-2.2 uA,
+-8.8 uA at a pin} 1600 -22 0 0 0.2 0.2 {}
N 1590 -50 1590 -20 {lab=vssa}
N 1420 -170 1420 -140 {lab=ttail}
N 1420 -140 1760 -140 {lab=ttail}
N 1760 -140 1760 -170 {lab=ttail}
N 1590 -80 1590 -140 {lab=ttail}
C {lab_wire.sym} 1480 -140 0 0 {name=l14 sig_type=std_logic lab=ttail}
N 1060 -300 1860 -300 {lab=vs}
N 1860 -300 1860 -200 {lab=vs}
N 1860 -200 1800 -200 {lab=vs}
N 240 -200 0 -200 {lab=inp}
N 660 -200 700 -200 {lab=inn}
N 700 -200 700 -110 {lab=inn}
N 700 -110 0 -110 {lab=inn}
N 410 -50 390 -50 {lab=sbias}
N 390 -50 390 30 {lab=sbias}
N 390 30 0 30 {lab=sbias}
N 1550 -50 1530 -50 {lab=sbias}
N 1530 -50 1530 30 {lab=sbias}
N 1530 30 390 30 {lab=sbias}
N 1380 -200 1340 -200 {lab=vmid}
N 1340 -200 1340 -60 {lab=vmid}
N 1340 -60 2000 -60 {lab=vmid}
N 1420 -230 1420 -400 {lab=outp}
N 1760 -230 1760 -400 {lab=outn}
N 0 -520 2000 -520 {lab=vdda}
N 0 100 2000 100 {lab=vssa}
N 280 -430 280 -520 {lab=vdda}
N 620 -430 620 -520 {lab=vdda}
N 450 -20 450 100 {lab=vssa}
N 1590 -20 1590 100 {lab=vssa}
N 820 -130 820 100 {lab=vssa}
T {taphase_balance} -40 -690 0 0 0.6 0.6 {}
T {sensor balance servo: integrates inp - inn on CS, steers one sbias unit between outp and outn} -40 -640 0 0 0.35 0.35 {}
T {Generated by xschem/gen/taphase_balance.tcl, edit the script and run make schematics} -40 -605 0 0 0.25 0.25 {}
