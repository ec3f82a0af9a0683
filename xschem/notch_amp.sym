v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -120 -50 -80 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=inp dir=in}
T {inp} -75 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -80 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inn dir=in}
T {inn} -75 -36 0 0 0.2 0.2 {}
L 4 120 -30 80 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=outp dir=out}
T {outp} 75 -36 0 1 0.2 0.2 {}
L 4 120 -10 80 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=outn dir=out}
T {outn} 75 -16 0 1 0.2 0.2 {}
L 4 -120 -10 -80 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=sensep dir=in}
T {sensep} -75 -16 0 0 0.2 0.2 {}
L 4 -120 10 -80 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=sensen dir=in}
T {sensen} -75 4 0 0 0.2 0.2 {}
L 4 -120 30 -80 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vcm dir=in}
T {vcm} -75 24 0 0 0.2 0.2 {}
L 4 -120 50 -80 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=ib dir=in}
T {ib} -75 44 0 0 0.2 0.2 {}
L 4 120 10 80 10 {}
B 5 117.5 7.5 122.5 12.5 {name=vdd dir=inout}
T {vdd} 75 4 0 1 0.2 0.2 {}
L 4 120 30 80 30 {}
B 5 117.5 27.5 122.5 32.5 {name=vss dir=inout}
T {vss} 75 24 0 1 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name} -40 80 0 0 0.2 0.2 {}
