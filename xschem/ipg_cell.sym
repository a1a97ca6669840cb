v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 0 100 0 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VBP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VBN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SN dir=in}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 10 -85 0 0 0.2 0.2 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 42 0 0 0.2 0.2 {hcenter=true}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {VBP} -75 -46 0 0 0.2 0.2 {}
T {SP} -75 -26 0 0 0.2 0.2 {}
T {SN} -75 14 0 0 0.2 0.2 {}
T {VBN} -75 34 0 0 0.2 0.2 {}
