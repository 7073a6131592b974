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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 80 -80 100 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vout dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vin dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vccd dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=range dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=trim3 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=trim2 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=trim1 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=trim0 dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=vfb dir=out}
T {vout} -75 -84 0 0 0.2 0.2 {}
T {vin} -75 -64 0 0 0.2 0.2 {}
T {vccd} -75 -44 0 0 0.2 0.2 {}
T {vss} -75 -24 0 0 0.2 0.2 {}
T {en} -75 -4 0 0 0.2 0.2 {}
T {range} -75 16 0 0 0.2 0.2 {}
T {trim3} -75 36 0 0 0.2 0.2 {}
T {trim2} -75 56 0 0 0.2 0.2 {}
T {trim1} -75 76 0 0 0.2 0.2 {}
T {trim0} -75 96 0 0 0.2 0.2 {}
T {vfb} 75 -86 0 1 0.2 0.2 {}
T {@symname} 0 125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -120 0 0 0.25 0.25 {hcenter=true}
