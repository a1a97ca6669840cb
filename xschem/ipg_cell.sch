v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 360 -480 520 -480 {lab=VDD}
N 520 -480 580 -480 {lab=VDD}
N 520 -480 520 -450 {lab=VDD}
N 580 -480 580 -420 {lab=VDD}
N 580 -420 580 -300 {lab=VDD}
N 520 -420 580 -420 {lab=VDD}
N 520 -300 580 -300 {lab=VDD}
N 520 -390 520 -360 {lab=px}
N 520 -360 520 -330 {lab=px}
N 520 -270 520 -240 {lab=OUT}
N 520 -240 520 -210 {lab=OUT}
N 520 -240 640 -240 {lab=OUT}
N 520 -150 520 -120 {lab=ny}
N 520 -120 520 -90 {lab=ny}
N 520 -30 520 0 {lab=VSS}
N 360 0 520 0 {lab=VSS}
N 520 0 580 0 {lab=VSS}
N 580 -180 580 -60 {lab=VSS}
N 580 -60 580 0 {lab=VSS}
N 520 -180 580 -180 {lab=VSS}
N 520 -60 580 -60 {lab=VSS}
N 400 -420 480 -420 {lab=VBP}
N 400 -300 480 -300 {lab=SP}
N 400 -180 480 -180 {lab=SN}
N 400 -60 480 -60 {lab=VBN}
C {devices/iopin.sym} 360 -480 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 360 0 0 1 {name=p2 lab=VSS}
C {devices/opin.sym} 640 -240 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} 400 -420 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} 400 -60 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} 400 -300 0 0 {name=p6 lab=SP}
C {devices/ipin.sym} 400 -180 0 0 {name=p7 lab=SN}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l1 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l2 sig_type=std_logic lab=ny}
C {sky130_fd_pr/pfet_01v8.sym} 500 -420 0 0 {name=MPSRC
W=2.02
L=0.18
nf=1
mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MPSW
W=1.82
L=0.15
nf=1
mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -180 0 0 {name=MNSW
W=0.91
L=0.15
nf=1
mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MNSINK
W=0.91
L=0.4
nf=1
mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
