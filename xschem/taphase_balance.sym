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
L 4 -80 170 80 170 {}
L 4 -80 -10 -80 170 {}
L 4 80 -10 80 170 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdda dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vssa dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=en dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=enb dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=sbias dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=vkick dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=inp dir=in}
B 5 -102.5 147.5 -97.5 152.5 {name=inn dir=in}
B 5 97.5 7.5 102.5 12.5 {name=outp dir=out}
B 5 97.5 27.5 102.5 32.5 {name=outn dir=out}
L 4 -100 10 -80 10 {}
T {vdda} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {vssa} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {en} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {enb} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {sbias} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
T {vkick} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
T {inp} -75 124 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
T {inn} -75 144 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
T {outp} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {outn} 75 24 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 175 0 0 0.2 0.2 {hcenter=true}
