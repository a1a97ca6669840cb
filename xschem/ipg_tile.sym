v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -170 120 -170 {}
L 4 120 -170 120 170 {}
L 4 120 170 -120 170 {}
L 4 -120 170 -120 -170 {}
L 4 0 -190 0 -170 {}
L 4 0 170 0 190 {}
L 4 -140 -150 -120 -150 {}
L 4 -140 -130 -120 -130 {}
L 4 -140 -110 -120 -110 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 -140 90 -120 90 {}
L 4 -140 110 -120 110 {}
L 4 -140 130 -120 130 {}
L 4 -140 150 -120 150 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
B 5 -2.5 -192.5 2.5 -187.5 {name=VDD dir=inout}
B 5 -2.5 187.5 2.5 192.5 {name=VSS dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=OUT_LL dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=OUT_LR dir=out}
B 5 137.5 17.5 142.5 22.5 {name=OUT_UL dir=out}
B 5 137.5 57.5 142.5 62.5 {name=OUT_UR dir=out}
B 5 -142.5 -152.5 -137.5 -147.5 {name=VBP_LL dir=in}
B 5 -142.5 -132.5 -137.5 -127.5 {name=VBP_LR dir=in}
B 5 -142.5 -112.5 -137.5 -107.5 {name=VBP_UL dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=VBP_UR dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=VBN_LL dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=VBN_LR dir=in}
B 5 -142.5 127.5 -137.5 132.5 {name=VBN_UL dir=in}
B 5 -142.5 147.5 -137.5 152.5 {name=VBN_UR dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=SP_LL dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=SP_LR dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=SP_UL dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=SP_UR dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=SN_LL dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=SN_LR dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=SN_UL dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=SN_UR dir=in}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 10 -195 0 0 0.2 0.2 {}
T {VDD} 0 -166 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 152 0 0 0.2 0.2 {hcenter=true}
T {VBP_LL} -115 -156 0 0 0.2 0.2 {}
T {VBP_LR} -115 -136 0 0 0.2 0.2 {}
T {VBP_UL} -115 -116 0 0 0.2 0.2 {}
T {VBP_UR} -115 -96 0 0 0.2 0.2 {}
T {SP_LL} -115 -76 0 0 0.2 0.2 {}
T {SP_LR} -115 -56 0 0 0.2 0.2 {}
T {SP_UL} -115 -36 0 0 0.2 0.2 {}
T {SP_UR} -115 -16 0 0 0.2 0.2 {}
T {SN_LL} -115 4 0 0 0.2 0.2 {}
T {SN_LR} -115 24 0 0 0.2 0.2 {}
T {SN_UL} -115 44 0 0 0.2 0.2 {}
T {SN_UR} -115 64 0 0 0.2 0.2 {}
T {VBN_LL} -115 84 0 0 0.2 0.2 {}
T {VBN_LR} -115 104 0 0 0.2 0.2 {}
T {VBN_UL} -115 124 0 0 0.2 0.2 {}
T {VBN_UR} -115 144 0 0 0.2 0.2 {}
T {OUT_LL} 115 -66 0 1 0.2 0.2 {}
T {OUT_LR} 115 -26 0 1 0.2 0.2 {}
T {OUT_UL} 115 14 0 1 0.2 0.2 {}
T {OUT_UR} 115 54 0 1 0.2 0.2 {}
