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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -40 100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vin dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=gate dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ib dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=limit dir=out}
T {vin} -75 -46 0 0 0.2 0.2 {}
T {vss} -75 -26 0 0 0.2 0.2 {}
T {gate} -75 -6 0 0 0.2 0.2 {}
T {ib} -75 14 0 0 0.2 0.2 {}
T {limit} 75 -46 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -80 0 0 0.25 0.25 {hcenter=true}
