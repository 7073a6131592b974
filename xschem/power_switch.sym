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
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=lx dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=sns dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gate dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vss dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vin dir=inout}
T {lx} 75 -26 0 1 0.2 0.2 {}
T {sns} 75 -6 0 1 0.2 0.2 {}
T {gate} -75 -26 0 0 0.2 0.2 {}
T {vss} -75 -6 0 0 0.2 0.2 {}
T {vin} -75 14 0 0 0.2 0.2 {}
T {@symname} 0 45 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -60 0 0 0.25 0.25 {hcenter=true}
