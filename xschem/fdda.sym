v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
L 4 0 -200 0 -160 {}
L 4 0 160 0 200 {}
L 4 -140 -120 -100 -120 {}
L 4 -140 -80 -100 -80 {}
L 4 -140 -40 -100 -40 {}
L 4 -140 0 -100 0 {}
L 4 -140 40 -100 40 {}
L 4 -140 80 -100 80 {}
L 4 -140 120 -100 120 {}
L 4 100 -80 140 -80 {}
L 4 100 -40 140 -40 {}
L 4 100 80 140 80 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=INP dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=INN dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=FBP dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=FBN dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=OUTP dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=OUTN dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=VCM dir=in}
B 5 137.5 77.5 142.5 82.5 {name=CMS dir=out}
B 5 -142.5 77.5 -137.5 82.5 {name=CMX dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=IBIAS dir=in}
T {VDD} 0 -155 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 133 0 0 0.2 0.2 {hcenter=true}
T {INP} -95 -127 0 0 0.2 0.2 {}
T {INN} -95 -87 0 0 0.2 0.2 {}
T {FBP} -95 -47 0 0 0.2 0.2 {}
T {FBN} -95 -7 0 0 0.2 0.2 {}
T {VCM} -95 33 0 0 0.2 0.2 {}
T {CMX} -95 73 0 0 0.2 0.2 {}
T {IBIAS} -95 113 0 0 0.2 0.2 {}
T {OUTP} 95 -87 0 1 0.2 0.2 {}
T {OUTN} 95 -47 0 1 0.2 0.2 {}
T {CMS} 95 73 0 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -190 0 0 0.25 0.25 {}
