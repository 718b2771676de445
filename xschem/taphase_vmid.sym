v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 190 80 190 {}
L 4 -80 -10 -80 190 {}
L 4 80 -10 80 190 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdda dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vssa dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=vmid dir=out}
B 5 97.5 27.5 102.5 32.5 {name=vpin dir=out}
B 5 97.5 47.5 102.5 52.5 {name=vkick dir=out}
B 5 -102.5 47.5 -97.5 52.5 {name=b0 dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=b1 dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=b2 dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=s0 dir=inout}
B 5 97.5 87.5 102.5 92.5 {name=s1 dir=inout}
B 5 97.5 107.5 102.5 112.5 {name=s2 dir=inout}
B 5 97.5 127.5 102.5 132.5 {name=s3 dir=inout}
B 5 97.5 147.5 102.5 152.5 {name=s4 dir=inout}
B 5 97.5 167.5 102.5 172.5 {name=s5 dir=inout}
L 4 -100 10 -80 10 {}
T {vdda} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {vssa} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {b0} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {b1} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {b2} -75 84 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
T {vmid} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {vpin} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {vkick} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {s0} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
T {s1} 75 84 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
T {s2} 75 104 0 1 0.2 0.2 {}
L 4 80 130 100 130 {}
T {s3} 75 124 0 1 0.2 0.2 {}
L 4 80 150 100 150 {}
T {s4} 75 144 0 1 0.2 0.2 {}
L 4 80 170 100 170 {}
T {s5} 75 164 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 195 0 0 0.2 0.2 {hcenter=true}
