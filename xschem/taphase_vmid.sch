v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {taphase_vmid} 0 -760 0 0 0.6 0.6 {}
T {vmid = vdda / 2, vkick = vmid + vdda * 5k / 180k} 0 -700 0 0 0.35 0.35 {}
C {iopin.sym} 0 -640 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -610 0 0 {name=p2 lab=vssa}
C {opin.sym} 0 -580 0 0 {name=p3 lab=vmid}
C {opin.sym} 0 -550 0 0 {name=p4 lab=vkick}
C {iopin.sym} 0 -520 0 0 {name=p5 lab=b0}
C {iopin.sym} 0 -490 0 0 {name=p6 lab=b1}
C {iopin.sym} 0 -460 0 0 {name=p7 lab=b2}
C {iopin.sym} 0 -430 0 0 {name=p8 lab=s0}
C {iopin.sym} 0 -400 0 0 {name=p9 lab=s1}
C {iopin.sym} 0 -370 0 0 {name=p10 lab=s2}
C {iopin.sym} 0 -340 0 0 {name=p11 lab=s3}
C {iopin.sym} 0 -310 0 0 {name=p12 lab=s4}
C {iopin.sym} 0 -280 0 0 {name=p13 lab=s5}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -400 0 0 {name=RT
L=179.4
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -430 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 -370 0 1 {name=l15 sig_type=std_logic lab=vkick}
C {lab_pin.sym} 380 -400 0 0 {name=l16 sig_type=std_logic lab=vssa}
T {85k: same segment as RB} 340 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -200 0 0 {name=RK
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -230 0 1 {name=l17 sig_type=std_logic lab=vkick}
C {lab_pin.sym} 400 -170 0 1 {name=l18 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 380 -200 0 0 {name=l19 sig_type=std_logic lab=vssa}
T {5k: sets vkick offset, same as RJ} 340 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=RJ
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l20 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 400 30 0 1 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=vssa}
T {5k: balances RK} 340 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 200 0 0 {name=RB
L=179.4
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l23 sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 230 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 200 0 0 {name=l25 sig_type=std_logic lab=vssa}
T {85k: 0p69 for divider matching} 340 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=CM1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l26 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 800 -70 0 1 {name=l27 sig_type=std_logic lab=vssa}
T {1.8 pF vmid decoupling} 740 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=CM2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 1 {name=l28 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1100 -70 0 1 {name=l29 sig_type=std_logic lab=vssa}
T {1.8 pF vmid decoupling} 1040 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -400 0 0 {name=CK model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 1 {name=l30 sig_type=std_logic lab=vkick}
C {lab_pin.sym} 1400 -370 0 1 {name=l31 sig_type=std_logic lab=vssa}
T {1.8 pF vkick decoupling} 1340 -355 0 0 0.25 0.25 {}
C {capa.sym} 1400 -100 0 0 {name=cw_vmid
m=1
value=30f}
C {lab_pin.sym} 1400 -130 0 1 {name=l32 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1400 -70 0 1 {name=l33 sig_type=std_logic lab=vssa}
T {estimated wire load} 1340 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -100 0 0 {name=RL0
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -130 0 1 {name=l34 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1800 -70 0 1 {name=l35 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1780 -100 0 0 {name=l36 sig_type=std_logic lab=vssa}
T {150k leg, narrow for area} 1740 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2050 -100 0 0 {name=RL1
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2050 -130 0 1 {name=l37 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2050 -70 0 1 {name=l38 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2030 -100 0 0 {name=l39 sig_type=std_logic lab=vssa}
T {same as RL0} 1990 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -100 0 0 {name=RL2
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 -130 0 1 {name=l40 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2300 -70 0 1 {name=l41 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2280 -100 0 0 {name=l42 sig_type=std_logic lab=vssa}
T {same as RL0} 2240 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2550 -100 0 0 {name=RL3
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2550 -130 0 1 {name=l43 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2550 -70 0 1 {name=l44 sig_type=std_logic lab=s0}
C {lab_pin.sym} 2530 -100 0 0 {name=l45 sig_type=std_logic lab=vssa}
T {same as RL0} 2490 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 -100 0 0 {name=RL4
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 -130 0 1 {name=l46 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2800 -70 0 1 {name=l47 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2780 -100 0 0 {name=l48 sig_type=std_logic lab=vssa}
T {same as RL0} 2740 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3050 -100 0 0 {name=RL5
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 3050 -130 0 1 {name=l49 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 3050 -70 0 1 {name=l50 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3030 -100 0 0 {name=l51 sig_type=std_logic lab=vssa}
T {same as RL0} 2990 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -100 0 0 {name=RL6
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 3300 -130 0 1 {name=l52 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 3300 -70 0 1 {name=l53 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3280 -100 0 0 {name=l54 sig_type=std_logic lab=vssa}
T {same as RL0} 3240 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3550 -100 0 0 {name=RL7
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 3550 -130 0 1 {name=l55 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 3550 -70 0 1 {name=l56 sig_type=std_logic lab=s4}
C {lab_pin.sym} 3530 -100 0 0 {name=l57 sig_type=std_logic lab=vssa}
T {same as RL0} 3490 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 -100 0 0 {name=RL8
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 3800 -130 0 1 {name=l58 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 3800 -70 0 1 {name=l59 sig_type=std_logic lab=s5}
C {lab_pin.sym} 3780 -100 0 0 {name=l60 sig_type=std_logic lab=vssa}
T {same as RL0} 3740 -55 0 0 0.25 0.25 {}
