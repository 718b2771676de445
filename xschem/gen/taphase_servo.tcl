# taphase_servo schematic

source [file join [file dirname [info script]] schgen.tcl]
namespace import schgen::*

begin taphase_servo taphase_servo.tcl "slow DC servo: integrates inp - inn on CS, trims out by +-2 sbias units"

# integrator pair over its tail
nmos MI1 260 -200 {xi inp itail vssa} 2 4 "W=2 L=4: 1.8 mV offset sigma\nagainst the 20 mV a-node budget"
nmos MI2 640 -200 {vs inn itail vssa} 2 4 "same as MI1" -flip
nmos MIT 430 -50 {itail sbias vssa vssa} 0.42 8 "W=0.42 L=8: about 1/20 of an sbias\nunit, gm near 0.9 uS"
wire MI1.s {280 -140} {620 -140} MI2.s
wire MIT.d {450 -140}
name {340 -140}

# mirror load
pmos MI3 300 -400 {xi xi vdda vdda} 2 4 "W=2 L=4: 2.1 mV offset sigma,\nthe larger share of the integrator's" -flip
pmos MI4 600 -400 {vs xi vdda vdda} 2 4 "same as MI3"
wire MI3.g MI4.g
wire MI1.d [diode MI3]
name {280 -300}
wire MI2.d MI4.d

# integrating capacitor and its preset to vmid while en is low
mim CS 820 -160 {vs vssa} 13 13 "0.34 pF: unity gain under f0/50\nat ff_cold, where it is highest"
wire {620 -300} {820 -300} CS.p
name {740 -300}
nmos MPN 1040 -200 {vs enb vmid vssa} 1 0.15 "preset switches"
pmos MPP 1040 -420 {vs en vmid vdda} 1 0.15 "" -note above
wire {820 -300} {1060 -300} MPN.d
wire MPP.d {1060 -300}
stub MPN.s 60
stub MPP.s 60
wire MPN.g {960 -200}
port ipin {960 -200}
wire MPP.g {960 -420}
port ipin {960 -420}

# trim transconductor into out
nmos MT1 1400 -200 {xt vs ttail vssa} 1 4 "L=4: low output conductance\non the node it trims"
nmos MT2 1780 -200 {out vmid ttail vssa} 1 4 "same as MT1" -flip
nmos MTT\[1:0\] 1570 -50 {ttail sbias vssa vssa} 1 1 "2 sbias units: +-2.2 uA range"
wire MT1.s {1420 -140} {1760 -140} MT2.s
wire MTT.d {1590 -140}
name {1480 -140}
pmos MT3 1440 -400 {xt xt vdda vdda} 1 4 "same as MT1" -flip
pmos MT4 1740 -400 {out xt vdda vdda} 1 4 "same as MT1"
wire MT3.g MT4.g
wire MT1.d [diode MT3]
name {1420 -300}
wire MT2.d MT4.d
wire {1060 -300} {1300 -300} {1300 -200} MT1.g

# ports and supplies
wire MI1.g {0 -200}
port ipin {0 -200}
wire MI2.g {700 -200} {700 -110} {0 -110}
port ipin {0 -110}
wire MIT.g {390 30} {0 30}
wire MTT.g {1530 30} {390 30}
port ipin {0 30}
wire MT2.g {1840 -200} {1840 -60} {2000 -60}
port ipin {2000 -60} right
wire {1760 -300} {2000 -300}
port opin {2000 -300} right
rail vdda -520 0 2000
rail vssa 100 0 2000
foreach device {MI3 MI4 MT3 MT4} {
    tap $device.s -520
}
foreach device {MIT MTT} {
    tap $device.s 100
}
tap CS.m 100

finish [outdir] taphase_servo \
    {{vdda inout} {vssa inout} {en in} {enb in} {sbias in} {vmid in} {inp in} {inn in}} {{out out}} \
    {vdda vssa en enb sbias vmid inp inn out}
