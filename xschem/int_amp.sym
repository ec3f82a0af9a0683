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
L 4 -80 -60 -80 80 {}
L 4 80 -60 80 80 {}
L 4 -80 -60 80 -60 {}
L 4 -80 80 80 80 {}
L 4 -120 -40 -80 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
T {inp} -75 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -80 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
T {inn} -75 -26 0 0 0.2 0.2 {}
L 4 120 -40 80 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=out}
T {outp} 75 -46 0 1 0.2 0.2 {}
L 4 120 -20 80 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=outn dir=out}
T {outn} 75 -26 0 1 0.2 0.2 {}
L 4 -120 0 -80 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcm dir=in}
T {vcm} -75 -6 0 0 0.2 0.2 {}
L 4 -120 20 -80 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ib dir=in}
T {ib} -75 14 0 0 0.2 0.2 {}
L 4 120 0 80 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=cmsense dir=out}
T {cmsense} 75 -6 0 1 0.2 0.2 {}
L 4 -120 40 -80 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=cmc dir=out}
T {cmc} -75 34 0 0 0.2 0.2 {}
L 4 -120 60 -80 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=cmgate dir=in}
T {cmgate} -75 54 0 0 0.2 0.2 {}
L 4 120 20 80 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
T {vdd} 75 14 0 1 0.2 0.2 {}
L 4 120 40 80 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.3 0.3 {}
T {@name} -40 90 0 0 0.2 0.2 {}
