v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/draw_ipg_bias.py: edit the script, not this file} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=VDD}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 0 -160 0 1 {name=p2 lab=VSS}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 0 -120 0 0 {name=p3 lab=IBIAS}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/ipin.sym} 0 -80 0 0 {name=p4 lab=VREF}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l4 sig_type=std_logic lab=VREF}
C {devices/opin.sym} 0 -40 0 0 {name=p5 lab=VBP_BIG}
C {devices/lab_pin.sym} 0 -40 0 1 {name=l5 sig_type=std_logic lab=VBP_BIG}
C {devices/opin.sym} 0 0 0 0 {name=p6 lab=VBP_SMALL}
C {devices/lab_pin.sym} 0 0 0 1 {name=l6 sig_type=std_logic lab=VBP_SMALL}
C {devices/opin.sym} 0 40 0 0 {name=p7 lab=VBN_BIG}
C {devices/lab_pin.sym} 0 40 0 1 {name=l7 sig_type=std_logic lab=VBN_BIG}
C {devices/opin.sym} 0 80 0 0 {name=p8 lab=VBN_SMALL}
C {devices/lab_pin.sym} 0 80 0 1 {name=l8 sig_type=std_logic lab=VBN_SMALL}
C {devices/opin.sym} 0 120 0 0 {name=p9 lab=VSTARVE}
C {devices/lab_pin.sym} 0 120 0 1 {name=l9 sig_type=std_logic lab=VSTARVE}
T {NMOS master, self-biased through RB, and its cascoded copies (20/2 under 20/0.5)} 280 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -100 0 0 {name=RB
L=10.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l10 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l11 sig_type=std_logic lab=nmg}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MNC0
W=20
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 10 0 1 {name=l13 sig_type=std_logic lab=nmg}
C {devices/lab_pin.sym} 380 40 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 70 0 1 {name=l15 sig_type=std_logic lab=nc0}
C {devices/lab_pin.sym} 420 40 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=MN0
W=20
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 150 0 1 {name=l17 sig_type=std_logic lab=nc0}
C {devices/lab_pin.sym} 380 180 0 0 {name=l18 sig_type=std_logic lab=nmg}
C {devices/lab_pin.sym} 420 210 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MNCF
W=20
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=16
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 290 0 1 {name=l21 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 380 320 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 350 0 1 {name=l23 sig_type=std_logic lab=ncf}
C {devices/lab_pin.sym} 420 320 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=MNFP
W=20
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=16
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 430 0 1 {name=l25 sig_type=std_logic lab=ncf}
C {devices/lab_pin.sym} 380 460 0 0 {name=l26 sig_type=std_logic lab=nmg}
C {devices/lab_pin.sym} 420 490 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 460 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNCP
W=20
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 570 0 1 {name=l29 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 380 600 0 0 {name=l30 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 630 0 1 {name=l31 sig_type=std_logic lab=ncp}
C {devices/lab_pin.sym} 420 600 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 740 0 0 {name=MNPM
W=20
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 710 0 1 {name=l33 sig_type=std_logic lab=ncp}
C {devices/lab_pin.sym} 380 740 0 0 {name=l34 sig_type=std_logic lab=nmg}
C {devices/lab_pin.sym} 420 770 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 740 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {loop tails, plain copies} 800 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -100 0 0 {name=MNT
W=20
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -130 0 1 {name=l37 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l38 sig_type=std_logic lab=nmg}
C {devices/lab_pin.sym} 940 -70 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 -100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 40 0 0 {name=MNTP
W=20
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 10 0 1 {name=l41 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 900 40 0 0 {name=l42 sig_type=std_logic lab=nmg}
C {devices/lab_pin.sym} 940 70 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 40 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {PMOS master and copies (20/1.05, 10 uA a finger)} 1320 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -100 0 0 {name=MP0
W=20
L=1.05
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -70 0 1 {name=l45 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l46 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1460 -130 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -100 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 40 0 0 {name=MPFN
W=20
L=1.05
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=16
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 70 0 1 {name=l49 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l50 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1460 10 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 40 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 180 0 0 {name=MPST
W=20
L=1.05
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 210 0 1 {name=l53 sig_type=std_logic lab=VSTARVE}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l54 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {PMOS diode, the cell's PMOS path with its drain pz held at VREF} 1840 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -100 0 0 {name=MDPS
W=2.02
L=0.18
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=8
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -70 0 1 {name=l57 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 1940 -100 0 0 {name=l58 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 1980 -130 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -100 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1960 40 0 0 {name=MDPW
W=1.82
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=8
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 70 0 1 {name=l61 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 1940 40 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 10 0 1 {name=l63 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 1980 40 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {NMOS diode, the cell's NMOS path with its drain nz held at VREF} 2360 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 -100 0 0 {name=MDNW
W=0.91
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=8
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 -130 0 1 {name=l65 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 2460 -100 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 -70 0 1 {name=l67 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 2500 -100 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2480 40 0 0 {name=MDNS
W=0.91
L=0.4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=8
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 10 0 1 {name=l69 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 2460 40 0 0 {name=l70 sig_type=std_logic lab=vbnd}
C {devices/lab_pin.sym} 2500 70 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 40 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {NMOS level loop, nz to VREF} 2880 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -100 0 0 {name=M1
W=6
L=0.45
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=32
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -130 0 1 {name=l73 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l74 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 3020 -70 0 1 {name=l75 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 3020 -100 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 40 0 0 {name=M2
W=6
L=0.45
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=32
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 10 0 1 {name=l77 sig_type=std_logic lab=vbnd}
C {devices/lab_pin.sym} 2980 40 0 0 {name=l78 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l79 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 3020 40 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 180 0 0 {name=M3
W=4
L=0.75
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 210 0 1 {name=l81 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2980 180 0 0 {name=l82 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 3020 150 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 180 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 320 0 0 {name=M4
W=4
L=0.75
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 350 0 1 {name=l85 sig_type=std_logic lab=vbnd}
C {devices/lab_pin.sym} 2980 320 0 0 {name=l86 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 3020 290 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 320 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {PMOS level loop, pz to VREF} 3400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 -100 0 0 {name=M5
W=6
L=0.45
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=32
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 -130 0 1 {name=l89 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 3500 -100 0 0 {name=l90 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 3540 -70 0 1 {name=l91 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 3540 -100 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 40 0 0 {name=M6
W=6
L=0.45
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=32
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 10 0 1 {name=l93 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 3500 40 0 0 {name=l94 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3540 70 0 1 {name=l95 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 3540 40 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3520 180 0 0 {name=M7
W=4
L=0.75
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 210 0 1 {name=l97 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 3500 180 0 0 {name=l98 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 3540 150 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3540 180 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3520 320 0 0 {name=M8
W=4
L=0.75
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3540 350 0 1 {name=l101 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 3500 320 0 0 {name=l102 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 3540 290 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3540 320 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {gate lines, each through its own resistor} 3920 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4040 -100 0 0 {name=RPB
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4040 -130 0 1 {name=l105 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 4040 -70 0 1 {name=l106 sig_type=std_logic lab=VBP_BIG}
C {devices/lab_pin.sym} 4020 -100 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4040 40 0 0 {name=RPS
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4040 10 0 1 {name=l108 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 4040 70 0 1 {name=l109 sig_type=std_logic lab=VBP_SMALL}
C {devices/lab_pin.sym} 4020 40 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4040 180 0 0 {name=RNB
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4040 150 0 1 {name=l111 sig_type=std_logic lab=vbnd}
C {devices/lab_pin.sym} 4040 210 0 1 {name=l112 sig_type=std_logic lab=VBN_BIG}
C {devices/lab_pin.sym} 4020 180 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4040 320 0 0 {name=RNS
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4040 290 0 1 {name=l114 sig_type=std_logic lab=vbnd}
C {devices/lab_pin.sym} 4040 350 0 1 {name=l115 sig_type=std_logic lab=VBN_SMALL}
C {devices/lab_pin.sym} 4020 320 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {starving diode} 4440 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4560 -100 0 0 {name=MST
W=2
L=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4580 -130 0 1 {name=l117 sig_type=std_logic lab=VSTARVE}
C {devices/lab_pin.sym} 4540 -100 0 0 {name=l118 sig_type=std_logic lab=VSTARVE}
C {devices/lab_pin.sym} 4580 -70 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4580 -100 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {MOS decoupling (20/3); VBP lines and the loop nodes under a gate on VDD} 4960 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5080 -100 0 0 {name=CST
W=20
L=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=3
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 -130 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5060 -100 0 0 {name=l122 sig_type=std_logic lab=VSTARVE}
C {devices/lab_pin.sym} 5100 -70 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5100 -100 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5080 40 0 0 {name=CNS
W=20
L=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=10
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 10 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5060 40 0 0 {name=l126 sig_type=std_logic lab=VBN_SMALL}
C {devices/lab_pin.sym} 5100 70 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5100 40 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5080 180 0 0 {name=CNB
W=20
L=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=27
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 150 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5060 180 0 0 {name=l130 sig_type=std_logic lab=VBN_BIG}
C {devices/lab_pin.sym} 5100 210 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5100 180 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5080 320 0 0 {name=CPS
W=20
L=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=9
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 290 0 1 {name=l133 sig_type=std_logic lab=VBP_SMALL}
C {devices/lab_pin.sym} 5060 320 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5100 350 0 1 {name=l135 sig_type=std_logic lab=VBP_SMALL}
C {devices/lab_pin.sym} 5100 320 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5080 460 0 0 {name=CPB
W=20
L=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=17
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 430 0 1 {name=l137 sig_type=std_logic lab=VBP_BIG}
C {devices/lab_pin.sym} 5060 460 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5100 490 0 1 {name=l139 sig_type=std_logic lab=VBP_BIG}
C {devices/lab_pin.sym} 5100 460 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5080 600 0 0 {name=CZ
W=20
L=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=5
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 570 0 1 {name=l141 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 5060 600 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5100 630 0 1 {name=l143 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 5100 600 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5080 740 0 0 {name=CZP
W=20
L=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=5
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 710 0 1 {name=l145 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 5060 740 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5100 770 0 1 {name=l147 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 5100 740 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {MIM over the decoupling, capm and capm2 of each line} 5480 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 -100 0 0 {name=MNS1
model=cap_mim_m3_1
W=45.39
L=22.62
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5600 -130 0 1 {name=l149 sig_type=std_logic lab=VBN_SMALL}
C {devices/lab_pin.sym} 5600 -70 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 5600 40 0 0 {name=MNS2
model=cap_mim_m3_2
W=45.39
L=22.62
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5600 10 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5600 70 0 1 {name=l152 sig_type=std_logic lab=VBN_SMALL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 180 0 0 {name=MNB1
model=cap_mim_m3_1
W=89.67
L=22.62
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5600 150 0 1 {name=l153 sig_type=std_logic lab=VBN_BIG}
C {devices/lab_pin.sym} 5600 210 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 5600 320 0 0 {name=MNB2
model=cap_mim_m3_2
W=89.67
L=22.62
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5600 290 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5600 350 0 1 {name=l156 sig_type=std_logic lab=VBN_BIG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 460 0 0 {name=MPS1
model=cap_mim_m3_1
W=30.45
L=22.62
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5600 430 0 1 {name=l157 sig_type=std_logic lab=VBP_SMALL}
C {devices/lab_pin.sym} 5600 490 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_2.sym} 5600 600 0 0 {name=MPS2
model=cap_mim_m3_2
W=30.45
L=22.62
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5600 570 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5600 630 0 1 {name=l160 sig_type=std_logic lab=VBP_SMALL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 740 0 0 {name=MPB1
model=cap_mim_m3_1
W=93.23
L=22.62
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5600 710 0 1 {name=l161 sig_type=std_logic lab=VBP_BIG}
C {devices/lab_pin.sym} 5600 770 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_2.sym} 5600 880 0 0 {name=MPB2
model=cap_mim_m3_2
W=93.23
L=22.62
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5600 850 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5600 910 0 1 {name=l164 sig_type=std_logic lab=VBP_BIG}
