* taphase ring stage

* inn is a port of its own so that a bench can break the follower loop. In the ring it is tied to b.
.subckt taphase_stage vdda vssa a b nbias sbias o_next o_sp o_sn vmid inn o_rep e1 e2 vagc
xota vdda vssa a inn nbias sbias b o_next o_sp o_sn o_rep e1 e2 taphase_ota

* a-node load to vmid, k about 0.17 at tt
xgl vdda vssa a vmid nbias taphase_gl

* amplitude loop's aux: +g(a - b) into o_next, steered by vagc
xaux vdda vssa nbias vagc vmid a b o_next taphase_aux

* C2 carries 1642 fF at tt with its extracted wiring, what 28.4 um and 10 fF of estimated wire gave
* on the schematic. C1 at 13.4 um puts C2/C1 near 3.9, over the critical ratio of about 2.9 with
* margin for the corners and mismatch; the amplitude loops take the excess back.
* The sides are as drawn and must equal the layout's.
xc1 a vssa sky130_fd_pr__cap_mim_m3_1 W=13.4 L=13.4 MF=1
xc2 b vssa sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 MF=1
.ends
