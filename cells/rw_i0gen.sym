v {xschem version=3.4.8RC file_version=1.3}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 260 60 260 {}
L 4 -60 -20 -60 260 {}
L 4 60 -20 60 260 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vref dir=in}
L 4 -80 40 -60 40 {}
T {vref} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=pd dir=in}
L 4 -80 60 -60 60 {}
T {pd} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=pdb dir=out}
L 4 -80 80 -60 80 {}
T {pdb} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=i3 dir=inout}
L 4 -80 100 -60 100 {}
T {i3} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=i5 dir=inout}
L 4 -80 120 -60 120 {}
T {i5} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=i0p dir=inout}
L 4 -80 140 -60 140 {}
T {i0p} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vbp dir=out}
L 4 -80 160 -60 160 {}
T {vbp} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=vbpc dir=out}
L 4 -80 180 -60 180 {}
T {vbpc} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=vbn dir=out}
L 4 -80 200 -60 200 {}
T {vbn} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=vbnc dir=out}
L 4 -80 220 -60 220 {}
T {vbnc} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=vo dir=inout}
L 4 -100 240 -80 240 {}
T {vo} -75 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=live dir=out}
L 4 -80 260 -60 260 {}
T {live} -55 254 0 0 0.2 0.2 {}
T {@symname} -55 265 0 0 0.25 0.25 {}
T {@name} -55 -45 0 0 0.25 0.25 {}
