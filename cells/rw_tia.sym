v {xschem version=3.4.8RC file_version=1.3}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 240 60 240 {}
L 4 -60 -20 -60 240 {}
L 4 60 -20 60 240 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=n dir=inout}
L 4 -80 40 -60 40 {}
T {n} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ref dir=in}
L 4 -80 60 -60 60 {}
T {ref} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=out dir=out}
L 4 -80 80 -60 80 {}
T {out} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vbp dir=in}
L 4 -80 100 -60 100 {}
T {vbp} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vbpc dir=in}
L 4 -80 120 -60 120 {}
T {vbpc} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vbn dir=in}
L 4 -80 140 -60 140 {}
T {vbn} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vbnc dir=in}
L 4 -80 160 -60 160 {}
T {vbnc} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=pd dir=in}
L 4 -80 180 -60 180 {}
T {pd} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=pdb dir=in}
L 4 -80 200 -60 200 {}
T {pdb} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=lbd dir=inout}
L 4 -100 220 -80 220 {}
T {lbd} -75 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=live dir=in}
L 4 -80 240 -60 240 {}
T {live} -55 234 0 0 0.2 0.2 {}
T {@symname} -55 245 0 0 0.25 0.25 {}
T {@name} -55 -45 0 0 0.25 0.25 {}
