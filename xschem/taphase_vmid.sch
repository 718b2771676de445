v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1300 -520 0 1 {name=p34 lab=vdda}
C {iopin.sym} -1300 340 0 1 {name=p35 lab=vssa}
C {opin.sym} 3000 -240 0 0 {name=p31 lab=vmid}
C {opin.sym} 3000 -200 0 0 {name=p32 lab=vpin}
C {opin.sym} 3000 -360 0 0 {name=p33 lab=vkick}
C {iopin.sym} 3000 260 0 0 {name=p13 lab=b0}
C {iopin.sym} 3000 220 0 0 {name=p15 lab=b1}
C {iopin.sym} 3000 180 0 0 {name=p17 lab=b2}
C {iopin.sym} 3000 140 0 0 {name=p19 lab=s0}
C {iopin.sym} 3000 100 0 0 {name=p21 lab=s1}
C {iopin.sym} 3000 60 0 0 {name=p23 lab=s2}
C {iopin.sym} 3000 20 0 0 {name=p25 lab=s3}
C {iopin.sym} 3000 -20 0 0 {name=p27 lab=s4}
C {iopin.sym} 3000 -60 0 0 {name=p29 lab=s5}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -420 0 0 {name=RT
L=170.9
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {81k: same segment as RB} 430 -392 0 0 0.2 0.2 {}
N 380 -420 340 -420 {lab=vssa}
C {lab_pin.sym} 340 -420 0 0 {name=l1 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -300 0 0 {name=RK
L=18.0
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {9k: sets the 90 mV kick offset,
same as RJ} 430 -272 0 0 0.2 0.2 {}
N 380 -300 340 -300 {lab=vssa}
C {lab_pin.sym} 340 -300 0 0 {name=l2 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -180 0 0 {name=RJ
L=18.0
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {9k: balances RK} 430 -152 0 0 0.2 0.2 {}
N 380 -180 340 -180 {lab=vssa}
C {lab_pin.sym} 340 -180 0 0 {name=l3 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -60 0 0 {name=RB
L=170.9
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {81k: 0p69 for divider matching} 430 -32 0 0 0.2 0.2 {}
N 380 -60 340 -60 {lab=vssa}
C {lab_pin.sym} 340 -60 0 0 {name=l4 sig_type=std_logic lab=vssa}
N 400 -390 400 -330 {lab=vkick}
N 400 -270 400 -210 {lab=vmid}
N 400 -150 400 -90 {lab=nb}
C {lab_wire.sym} 400 -120 0 0 {name=l5 sig_type=std_logic lab=nb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=CK model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF vkick
decoupling} 230 -64 0 0 0.2 0.2 {}
N 200 -130 200 -360 {lab=vkick}
N 200 -360 400 -360 {lab=vkick}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -100 0 0 {name=CM1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF vmid
decoupling} 670 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -100 0 0 {name=CM2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF vmid
decoupling} 870 -64 0 0 0.2 0.2 {}
C {capa.sym} 1040 -100 0 0 {name=cw_vmid
m=1
value=30f}
T {estimated wire load} 1070 -72 0 0 0.2 0.2 {}
N 640 -130 640 -240 {lab=vmid}
N 840 -130 840 -240 {lab=vmid}
N 1040 -130 1040 -240 {lab=vmid}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 -420 0 0 {name=RPT
L=94.45
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {45k: half of RT + RK,
for a 22k source} -370 -392 0 0 0.2 0.2 {}
N -420 -420 -460 -420 {lab=vssa}
C {lab_pin.sym} -460 -420 0 0 {name=l6 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 -60 0 0 {name=RPB
L=94.45
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {45k: same as RPT} -370 -32 0 0 0.2 0.2 {}
N -420 -60 -460 -60 {lab=vssa}
C {lab_pin.sym} -460 -60 0 0 {name=l7 sig_type=std_logic lab=vssa}
N -400 -390 -400 -240 {lab=vpin}
N -400 -240 -400 -90 {lab=vpin}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -100 0 0 {name=CP1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF vpin
decoupling} -570 -64 0 0 0.2 0.2 {}
N -600 -130 -600 -240 {lab=vpin}
N -600 -240 -400 -240 {lab=vpin}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -100 0 0 {name=CP2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF vpin
decoupling} -770 -64 0 0 0.2 0.2 {}
N -800 -130 -800 -240 {lab=vpin}
N -800 -240 -400 -240 {lab=vpin}
C {lab_pin.sym} -400 -240 0 1 {name=l8 sig_type=std_logic lab=vpin}
C {sky130_fd_pr/res_high_po_0p69.sym} -1100 -420 0 0 {name=RRT
L=188.9
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {90k: same as RT + RK;
the iout_n legs only} -1070 -392 0 0 0.2 0.2 {}
N -1120 -420 -1160 -420 {lab=vssa}
C {lab_pin.sym} -1160 -420 0 0 {name=l9 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p69.sym} -1100 -60 0 0 {name=RRB
L=188.9
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {90k: same as RRT} -1070 -32 0 0 0.2 0.2 {}
N -1120 -60 -1160 -60 {lab=vssa}
C {lab_pin.sym} -1160 -60 0 0 {name=l10 sig_type=std_logic lab=vssa}
N -1100 -390 -1100 -240 {lab=vreturn}
N -1100 -240 -1100 -90 {lab=vreturn}
C {lab_pin.sym} -1100 -240 0 1 {name=l11 sig_type=std_logic lab=vreturn}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 -150 0 0 {name=RL0
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {150k leg, narrow
for area} 1270 -122 0 0 0.2 0.2 {}
N 1220 -150 1180 -150 {lab=vssa}
C {lab_pin.sym} 1180 -150 0 0 {name=l12 sig_type=std_logic lab=vssa}
N 1240 -180 1240 -240 {lab=vmid}
N 1240 -120 1240 260 {lab=b0}
N 1240 260 3000 260 {lab=b0}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 -150 0 0 {name=RL1
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {same as RL0} 1470 -122 0 0 0.2 0.2 {}
N 1420 -150 1380 -150 {lab=vssa}
C {lab_pin.sym} 1380 -150 0 0 {name=l14 sig_type=std_logic lab=vssa}
N 1440 -180 1440 -240 {lab=vmid}
N 1440 -120 1440 220 {lab=b1}
N 1440 220 3000 220 {lab=b1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 -150 0 0 {name=RL2
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {same as RL0} 1670 -122 0 0 0.2 0.2 {}
N 1620 -150 1580 -150 {lab=vssa}
C {lab_pin.sym} 1580 -150 0 0 {name=l16 sig_type=std_logic lab=vssa}
N 1640 -180 1640 -240 {lab=vmid}
N 1640 -120 1640 180 {lab=b2}
N 1640 180 3000 180 {lab=b2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 -150 0 0 {name=RL3
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {same as RL0} 1870 -122 0 0 0.2 0.2 {}
N 1820 -150 1780 -150 {lab=vssa}
C {lab_pin.sym} 1780 -150 0 0 {name=l18 sig_type=std_logic lab=vssa}
N 1840 -180 1840 -200 {lab=vpin}
N 1840 -120 1840 140 {lab=s0}
N 1840 140 3000 140 {lab=s0}
C {sky130_fd_pr/res_high_po_0p35.sym} 2040 -150 0 0 {name=RL4
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {same as RL0} 2070 -122 0 0 0.2 0.2 {}
N 2020 -150 1980 -150 {lab=vssa}
C {lab_pin.sym} 1980 -150 0 0 {name=l20 sig_type=std_logic lab=vssa}
N 2040 -180 2040 -200 {lab=vpin}
N 2040 -120 2040 100 {lab=s1}
N 2040 100 3000 100 {lab=s1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 -150 0 0 {name=RL5
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {same as RL0} 2270 -122 0 0 0.2 0.2 {}
N 2220 -150 2180 -150 {lab=vssa}
C {lab_pin.sym} 2180 -150 0 0 {name=l22 sig_type=std_logic lab=vssa}
N 2240 -180 2240 -200 {lab=vpin}
N 2240 -120 2240 60 {lab=s2}
N 2240 60 3000 60 {lab=s2}
C {sky130_fd_pr/res_high_po_0p35.sym} 2440 -110 0 0 {name=RL6
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {same as RL0} 2470 -82 0 0 0.2 0.2 {}
N 2420 -110 2380 -110 {lab=vssa}
C {lab_pin.sym} 2380 -110 0 0 {name=l24 sig_type=std_logic lab=vssa}
N 2440 -140 2440 -160 {lab=vreturn}
N 2440 -80 2440 20 {lab=s3}
N 2440 20 3000 20 {lab=s3}
C {sky130_fd_pr/res_high_po_0p35.sym} 2640 -110 0 0 {name=RL7
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {same as RL0} 2670 -82 0 0 0.2 0.2 {}
N 2620 -110 2580 -110 {lab=vssa}
C {lab_pin.sym} 2580 -110 0 0 {name=l26 sig_type=std_logic lab=vssa}
N 2640 -140 2640 -160 {lab=vreturn}
N 2640 -80 2640 -20 {lab=s4}
N 2640 -20 3000 -20 {lab=s4}
C {sky130_fd_pr/res_high_po_0p35.sym} 2840 -110 0 0 {name=RL8
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {same as RL0} 2870 -82 0 0 0.2 0.2 {}
N 2820 -110 2780 -110 {lab=vssa}
C {lab_pin.sym} 2780 -110 0 0 {name=l28 sig_type=std_logic lab=vssa}
N 2840 -140 2840 -160 {lab=vreturn}
N 2840 -80 2840 -60 {lab=s5}
N 2840 -60 3000 -60 {lab=s5}
N 2440 -160 2840 -160 {lab=vreturn}
C {lab_pin.sym} 2840 -160 0 1 {name=l30 sig_type=std_logic lab=vreturn}
N 400 -240 3000 -240 {lab=vmid}
N 1840 -200 3000 -200 {lab=vpin}
N 400 -360 3000 -360 {lab=vkick}
N -1300 -520 3000 -520 {lab=vdda}
N -1300 340 3000 340 {lab=vssa}
N 400 -450 400 -520 {lab=vdda}
N -400 -450 -400 -520 {lab=vdda}
N -1100 -450 -1100 -520 {lab=vdda}
N 400 -30 400 340 {lab=vssa}
N -400 -30 -400 340 {lab=vssa}
N -1100 -30 -1100 340 {lab=vssa}
N 200 -70 200 340 {lab=vssa}
N 640 -70 640 340 {lab=vssa}
N 840 -70 840 340 {lab=vssa}
N -600 -70 -600 340 {lab=vssa}
N -800 -70 -800 340 {lab=vssa}
N 1040 -70 1040 340 {lab=vssa}
T {taphase_vmid} -1340 -690 0 0 0.6 0.6 {}
T {vmid = vpin = vdda / 2, vkick = vmid + vdda * 9k / 180k, vreturn for the iout_n legs} -1340 -640 0 0 0.35 0.35 {}
T {Generated by xschem/gen/taphase_vmid.tcl, edit the script and run make schematics} -1340 -605 0 0 0.25 0.25 {}
