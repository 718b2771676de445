* taphase core: three-stage OTA-C ring

.subckt taphase_core vdda vssa en nbias sbias vmid vkick a0 a1 a2 b0 b1 b2
+ iout_p0 iout_p1 iout_p2 iout_n0 iout_n1 iout_n2 c1_side=16.25

* ring stages: o_next of each stage drives the next a node
* Each stage leads the one before it by 120 degrees, so stage 2 carries phase 1.
xota0 vdda vssa a0 b0 nbias sbias b0 a1 iout_p0 iout_n0 taphase_ota
xota1 vdda vssa a1 b1 nbias sbias b1 a2 iout_p2 iout_n2 taphase_ota
xota2 vdda vssa a2 b2 nbias sbias b2 a0 iout_p1 iout_n1 taphase_ota

* a-node loads to vmid, k about 0.17 at tt
xgl0 vdda vssa a0 vmid nbias taphase_gl
xgl1 vdda vssa a1 vmid nbias taphase_gl
xgl2 vdda vssa a2 vmid nbias taphase_gl

* C1 side: 1.06 times the critical C2/C1 at tt from the C1 sweep on the whole circuit.
* The slow corners run closer to critical, so 1.04 leaves them too little to start on.
xc1_0 a0 vssa sky130_fd_pr__cap_mim_m3_1 W={c1_side} L={c1_side} MF=1
xc1_1 a1 vssa sky130_fd_pr__cap_mim_m3_1 W={c1_side} L={c1_side} MF=1
xc1_2 a2 vssa sky130_fd_pr__cap_mim_m3_1 W={c1_side} L={c1_side} MF=1

* C2 = 1.66 pF with its wire load sets f with g_a
xc2_0 b0 vssa sky130_fd_pr__cap_mim_m3_1 W=28.4 L=28.4 MF=1
xc2_1 b1 vssa sky130_fd_pr__cap_mim_m3_1 W=28.4 L=28.4 MF=1
xc2_2 b2 vssa sky130_fd_pr__cap_mim_m3_1 W=28.4 L=28.4 MF=1

* enable inverter, minimum size: it drives only the eight switch gates on enb
xmen_p enb en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_n enb en vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Every tail is switched off while en is low, so the OTAs do not fight the clamps (at ss_cold the
* gates are near 100 kOhm) and the sensor pins rest at vmid. Tails and clamps release together.
* W=1 L=0.15: it only has to hold a diode node at ground, and adds little to nbias and sbias.
xsw_nbias nbias enb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_sbias sbias enb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick: a0 to vmid + dk, the other five nodes to vmid, six equal gates
* W=1 L=0.15 each: minimum gates keep the release injection small and equal on the six nodes
xsw_a0n a0 enb vkick vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_a0p a0 en vkick vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_b0n b0 enb vmid vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_b0p b0 en vmid vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_a1n a1 enb vmid vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_a1p a1 en vmid vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_b1n b1 enb vmid vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_b1p b1 en vmid vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_a2n a2 enb vmid vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_a2p a2 en vmid vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_b2n b2 enb vmid vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_b2p b2 en vmid vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, equal in the three stages
cw_a0 a0 vssa 15f
cw_a1 a1 vssa 15f
cw_a2 a2 vssa 15f
cw_b0 b0 vssa 10f
cw_b1 b1 vssa 10f
cw_b2 b2 vssa 10f
cw_p0 iout_p0 vssa 20f
cw_p1 iout_p1 vssa 20f
cw_p2 iout_p2 vssa 20f
cw_n0 iout_n0 vssa 20f
cw_n1 iout_n1 vssa 20f
cw_n2 iout_n2 vssa 20f

.ends
