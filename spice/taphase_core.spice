* taphase core: three-stage OTA-C ring

.subckt taphase_core vdda vssa en nbias sbias vmid vpin vkick a0 a1 a2 b0 b1 b2 r0 r1 r2
+ iout_p0 iout_p1 iout_p2 iout_n0 iout_n1 iout_n2 vagc0 vagc1 vagc2

* ring stages as drawn: o_next of each stage drives the next a node, inn closes its follower on b
* Each stage leads the one before it by 120 degrees, so stage 2 carries phase 1.
xstage0 vdda vssa a0 b0 nbias sbias a1 iout_p0 iout_n0 vmid b0 r0 e1_0 e2_0 vagc0 taphase_stage
xstage1 vdda vssa a1 b1 nbias sbias a2 iout_p2 iout_n2 vmid b1 r1 e1_1 e2_1 vagc1 taphase_stage
xstage2 vdda vssa a2 b2 nbias sbias a0 iout_p1 iout_n1 vmid b2 r2 e1_2 e2_2 vagc2 taphase_stage

* Amplitude loops. The aux inside stage k lowers its o_next gain; agc k reads the sensor of the node
* that stage k feeds, so each loop sets one node's amplitude and the three do not fight.
xagc0 vdda vssa en enb sbias e1_1 e2_1 vkick vagc0 taphase_agc
xagc1 vdda vssa en enb sbias e1_2 e2_2 vkick vagc1 taphase_agc
xagc2 vdda vssa en enb sbias e1_0 e2_0 vkick vagc2 taphase_agc

* a-node servos: each holds its a node's average at vmid against the o_next offset of the stage before
xservo0 vdda vssa en enb sbias vmid vmid a0 a0 taphase_servo
xservo1 vdda vssa en enb sbias vmid vmid a1 a1 taphase_servo
xservo2 vdda vssa en enb sbias vmid vmid a2 a2 taphase_servo

* sensor balance servos on the unit replicas. The replica resistor returns to vpin, not vmid, so a
* replica or pin current never moves the ring's reference.
* About 100k (L=108): an integrator offset of about 1.5 mV sigma (pair and mirror areas) is 15 nA,
* 60 nA at the pins; 0.8 pF
* keeps the replica within a few tens of millivolts of its DC at 20 MHz.
* The 0.8 pF sits across the replica resistor, not to vssa. To ground it lagged r0 behind vpin, so
* every move of vpin under the pins' common current reached the integrator as a false replica error.
* The servo compares r with vmid. Its Miller integrator copies each move of its reference onto the
* trim, and vpin moves with the pins' common current; with the pin servos holding the pins at vmid,
* vpin sits within its divider's mismatch of vmid.
xbalance0 vdda vssa en enb sbias vkick r0 vmid e1_0 e2_0 taphase_balance
xbalance1 vdda vssa en enb sbias vkick r1 vmid e1_1 e2_1 taphase_balance
xbalance2 vdda vssa en enb sbias vkick r2 vmid e1_2 e2_2 taphase_balance
xrrep0 r0 vpin vssa sky130_fd_pr__res_high_po_0p35 L=108 mult=1
xrrep1 r1 vpin vssa sky130_fd_pr__res_high_po_0p35 L=108 mult=1
xrrep2 r2 vpin vssa sky130_fd_pr__res_high_po_0p35 L=108 mult=1
xcrep0 r0 vpin sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcrep1 r1 vpin sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcrep2 r2 vpin sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* Pin DC servos. The balance servos null each unit replica, but the gain-4 output copies carry
* their own mismatch, a few uA into a 150 kOhm leg, and the balance trims run out of range in some
* samples; each pin servo integrates its pin against vmid and trims the pin itself.
xpin_servo0 vdda vssa en enb sbias vmid vkick iout_p0 iout_p0 taphase_pin_servo
xpin_servo1 vdda vssa en enb sbias vmid vkick iout_p1 iout_p1 taphase_pin_servo
xpin_servo2 vdda vssa en enb sbias vmid vkick iout_p2 iout_p2 taphase_pin_servo

* enable inverter, minimum size: it drives only the switch gates on enb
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

* estimated wire loads from the stages to the sensor pins
cw_p0 iout_p0 vssa 20f
cw_p1 iout_p1 vssa 20f
cw_p2 iout_p2 vssa 20f
cw_n0 iout_n0 vssa 20f
cw_n1 iout_n1 vssa 20f
cw_n2 iout_n2 vssa 20f

.ends
