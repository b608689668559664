v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -130 -150 130 -150 {}
L 4 -130 150 130 150 {}
L 4 -130 -150 -130 150 {}
L 4 130 -150 130 150 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=lg dir=inout propag=2}
L 4 -150 -110 -130 -110 {}
T {lg} -125 -116 0 0 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=src dir=inout}
L 4 130 110 150 110 {}
T {src} 125 104 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=drain dir=inout propag=3}
L 4 130 -110 150 -110 {}
T {drain} 125 -116 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=rfout dir=out propag=2}
L 4 130 -70 150 -70 {}
T {rfout} 125 -76 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=en1 dir=in}
L 4 -150 -50 -130 -50 {}
T {en1} -125 -56 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=st1 dir=in}
L 4 -150 -30 -130 -30 {}
T {st1} -125 -36 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=fn1 dir=in}
L 4 -150 -10 -130 -10 {}
T {fn1} -125 -16 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=en2 dir=in}
L 4 -150 10 -130 10 {}
T {en2} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=st2 dir=in}
L 4 -150 30 -130 30 {}
T {st2} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=fn2 dir=in}
L 4 -150 50 -130 50 {}
T {fn2} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=ibias dir=in}
L 4 -150 110 -130 110 {}
T {ibias} -125 104 0 0 0.2 0.2 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=vdd dir=inout}
L 4 0 -170 0 -150 {}
T {vdd} -10 -145 0 0 0.2 0.2 {}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
L 4 0 150 0 170 {}
T {vss} -10 133 0 0 0.2 0.2 {}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 135 -170 0 0 0.2 0.2 {}
