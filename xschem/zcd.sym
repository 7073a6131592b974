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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vin dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=lx dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=mode dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=run dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=done dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=zero dir=out}
T {vin} -75 -66 0 0 0.2 0.2 {}
T {vss} -75 -46 0 0 0.2 0.2 {}
T {lx} -75 -26 0 0 0.2 0.2 {}
T {mode} -75 -6 0 0 0.2 0.2 {}
T {en} -75 14 0 0 0.2 0.2 {}
T {run} -75 34 0 0 0.2 0.2 {}
T {done} -75 54 0 0 0.2 0.2 {}
T {zero} 75 -66 0 1 0.2 0.2 {}
T {@symname} 0 85 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -100 0 0 0.25 0.25 {hcenter=true}
