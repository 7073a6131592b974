v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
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
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=vin dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vccd dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vss dir=inout}
B 5 97.5 -142.5 102.5 -137.5 {name=lx dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=vout dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vref dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ibias dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=range dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim_peak3 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=trim_peak2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=trim_peak1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=trim_peak0 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=trim_vout3 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=trim_vout2 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=trim_vout1 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=trim_vout0 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=zcd dir=in}
T {vin} -75 -146 0 0 0.2 0.2 {}
T {vccd} -75 -126 0 0 0.2 0.2 {}
T {vss} -75 -106 0 0 0.2 0.2 {}
T {lx} 75 -146 0 1 0.2 0.2 {}
T {vout} 75 -126 0 1 0.2 0.2 {}
T {vref} -75 -86 0 0 0.2 0.2 {}
T {ibias} -75 -66 0 0 0.2 0.2 {}
T {en} -75 -46 0 0 0.2 0.2 {}
T {range} -75 -26 0 0 0.2 0.2 {}
T {trim_peak3} -75 -6 0 0 0.2 0.2 {}
T {trim_peak2} -75 14 0 0 0.2 0.2 {}
T {trim_peak1} -75 34 0 0 0.2 0.2 {}
T {trim_peak0} -75 54 0 0 0.2 0.2 {}
T {trim_vout3} -75 74 0 0 0.2 0.2 {}
T {trim_vout2} -75 94 0 0 0.2 0.2 {}
T {trim_vout1} -75 114 0 0 0.2 0.2 {}
T {trim_vout0} -75 134 0 0 0.2 0.2 {}
T {zcd} -75 154 0 0 0.2 0.2 {}
T {@symname} 0 185 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -180 0 0 0.25 0.25 {hcenter=true}
