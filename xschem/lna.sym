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
L 4 -110 -110 110 -110 {}
L 4 -110 110 110 110 {}
L 4 -110 -110 -110 110 {}
L 4 110 -110 110 110 {}
B 5 -132.5 -82.5 -127.5 -77.5 {name=rfin dir=in propag=1}
L 4 -130 -80 -110 -80 {}
T {rfin} -105 -86 0 0 0.2 0.2 {}
B 5 127.5 -82.5 132.5 -77.5 {name=rfout dir=out propag=0}
L 4 110 -80 130 -80 {}
T {rfout} 105 -86 0 1 0.2 0.2 {}
B 5 -132.5 -42.5 -127.5 -37.5 {name=en1 dir=in}
L 4 -130 -40 -110 -40 {}
T {en1} -105 -46 0 0 0.2 0.2 {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=st1 dir=in}
L 4 -130 -20 -110 -20 {}
T {st1} -105 -26 0 0 0.2 0.2 {}
B 5 -132.5 -2.5 -127.5 2.5 {name=fn1 dir=in}
L 4 -130 0 -110 0 {}
T {fn1} -105 -6 0 0 0.2 0.2 {}
B 5 -132.5 17.5 -127.5 22.5 {name=en2 dir=in}
L 4 -130 20 -110 20 {}
T {en2} -105 14 0 0 0.2 0.2 {}
B 5 -132.5 37.5 -127.5 42.5 {name=st2 dir=in}
L 4 -130 40 -110 40 {}
T {st2} -105 34 0 0 0.2 0.2 {}
B 5 -132.5 57.5 -127.5 62.5 {name=fn2 dir=in}
L 4 -130 60 -110 60 {}
T {fn2} -105 54 0 0 0.2 0.2 {}
B 5 -132.5 87.5 -127.5 92.5 {name=ibias dir=in}
L 4 -130 90 -110 90 {}
T {ibias} -105 84 0 0 0.2 0.2 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
L 4 0 -130 0 -110 {}
T {vdd} -10 -105 0 0 0.2 0.2 {}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
L 4 0 110 0 130 {}
T {vss} -10 93 0 0 0.2 0.2 {}
T {@symname} -20 -6 0 0 0.3 0.3 {}
T {@name} 115 -130 0 0 0.2 0.2 {}
