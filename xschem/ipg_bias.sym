v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=IBIAS dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VREF dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=VBP_BIG dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=VBP_SMALL dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=VBN_BIG dir=out}
B 5 117.5 17.5 122.5 22.5 {name=VBN_SMALL dir=out}
B 5 117.5 57.5 122.5 62.5 {name=VSTARVE dir=out}
T {@symname} -30 -8 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 10 -105 0 0 0.2 0.2 {}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 62 0 0 0.2 0.2 {hcenter=true}
T {IBIAS} -95 -6 0 0 0.2 0.2 {}
T {VREF} -95 34 0 0 0.2 0.2 {}
T {VBP_BIG} 95 -66 0 1 0.2 0.2 {}
T {VBP_SMALL} 95 -46 0 1 0.2 0.2 {}
T {VBN_BIG} 95 -6 0 1 0.2 0.2 {}
T {VBN_SMALL} 95 14 0 1 0.2 0.2 {}
T {VSTARVE} 95 54 0 1 0.2 0.2 {}
