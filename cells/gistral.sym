v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=IOUT1 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=IOUT2 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=IOUT3 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=IOUT4 dir=out}
B 5 -122.5 -82.5 -117.5 -77.5 {name=TRIM4 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=TRIM3 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRIM2 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=TRIM1 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=TRIM0 dir=in}
T {@symname} -45 -10 0 0 0.3 0.3 {}
T {@name} 105 -145 0 0 0.25 0.25 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
T {IOUT1} 95 -66 0 1 0.2 0.2 {}
T {IOUT2} 95 -26 0 1 0.2 0.2 {}
T {IOUT3} 95 14 0 1 0.2 0.2 {}
T {IOUT4} 95 54 0 1 0.2 0.2 {}
T {TRIM4} -95 -86 0 0 0.2 0.2 {}
T {TRIM3} -95 -46 0 0 0.2 0.2 {}
T {TRIM2} -95 -6 0 0 0.2 0.2 {}
T {TRIM1} -95 34 0 0 0.2 0.2 {}
T {TRIM0} -95 74 0 0 0.2 0.2 {}
