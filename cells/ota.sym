v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ota"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -150 60 150 {}
T {@name} -20 -170 0 0 0.2 0.2 {}
T {ota} -20 -20 0 0 0.25 0.25 {}
L 4 -80 -130 -60 -130 {}
T {avdd} -55 -136 0 0 0.12 0.12 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=avdd dir=inout}
L 4 -80 -110 -60 -110 {}
T {vss} -55 -116 0 0 0.12 0.12 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=vss dir=inout}
L 4 -80 -90 -60 -90 {}
T {pd} -55 -96 0 0 0.12 0.12 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=pd dir=in}
L 4 -80 -70 -60 -70 {}
T {vbn} -55 -76 0 0 0.12 0.12 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vbn dir=in}
L 4 -80 -50 -60 -50 {}
T {vbp} -55 -56 0 0 0.12 0.12 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vbp dir=in}
L 4 -80 -30 -60 -30 {}
T {vcm} -55 -36 0 0 0.12 0.12 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vcm dir=in}
L 4 -80 -10 -60 -10 {}
T {ph1} -55 -16 0 0 0.12 0.12 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ph1 dir=in}
L 4 -80 10 -60 10 {}
T {ph1_b} -55 4 0 0 0.12 0.12 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ph1_b dir=in}
L 4 -80 30 -60 30 {}
T {ph2} -55 24 0 0 0.12 0.12 {}
B 5 -82.5 27.5 -77.5 32.5 {name=ph2 dir=in}
L 4 -80 50 -60 50 {}
T {ph2_b} -55 44 0 0 0.12 0.12 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ph2_b dir=in}
L 4 -80 70 -60 70 {}
T {inp} -55 64 0 0 0.12 0.12 {}
B 5 -82.5 67.5 -77.5 72.5 {name=inp dir=in}
L 4 -80 90 -60 90 {}
T {inn} -55 84 0 0 0.12 0.12 {}
B 5 -82.5 87.5 -77.5 92.5 {name=inn dir=in}
L 4 60 -10 80 -10 {}
T {outp} 25 -16 0 0 0.12 0.12 {}
B 5 77.5 -12.5 82.5 -7.5 {name=outp dir=out}
L 4 60 10 80 10 {}
T {outn} 25 4 0 0 0.12 0.12 {}
B 5 77.5 7.5 82.5 12.5 {name=outn dir=out}
