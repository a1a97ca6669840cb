v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS mirror, unit finger 20/2 at 10 uA} 100 -60 0 0 0.3 0.3 {}
T {PMOS mirror, unit finger 16/2 at 10 uA} 640 -680 0 0 0.3 0.3 {}
T {replica of the cell stack} 1380 -380 0 0 0.3 0.3 {}
T {level loop holds nz at vref} 1780 -220 0 0 0.3 0.3 {}
T {replica of the OUT divider, vref = 0.4 VDD} 2380 -680 0 0 0.3 0.3 {}
T {gate lines, each through its own resistor} 2760 -860 0 0 0.3 0.3 {}
T {MOS decoupling, unit finger 20/3} 2760 -830 0 0 0.3 0.3 {}
N 220 -90 220 0 {lab=VSS}
N 460 -90 460 0 {lab=VSS}
N 700 -90 700 0 {lab=VSS}
N 940 -90 940 0 {lab=VSS}
N 220 -120 280 -120 {lab=VSS}
N 280 -120 280 0 {lab=VSS}
N 460 -120 520 -120 {lab=VSS}
N 520 -120 520 0 {lab=VSS}
N 700 -120 760 -120 {lab=VSS}
N 760 -120 760 0 {lab=VSS}
N 940 -120 1000 -120 {lab=VSS}
N 1000 -120 1000 0 {lab=VSS}
N 160 -120 180 -120 {lab=IBIAS}
N 160 -180 160 -120 {lab=IBIAS}
N 160 -180 220 -180 {lab=IBIAS}
N 220 -180 220 -150 {lab=IBIAS}
N 100 -180 160 -180 {lab=IBIAS}
N 400 -120 420 -120 {lab=IBIAS}
N 640 -120 660 -120 {lab=IBIAS}
N 880 -120 900 -120 {lab=IBIAS}
N 460 -200 460 -150 {lab=vbpd}
N 940 -200 940 -150 {lab=tail}
N 700 -720 700 -630 {lab=VDD}
N 700 -600 760 -600 {lab=VDD}
N 760 -720 760 -600 {lab=VDD}
N 940 -720 940 -630 {lab=VDD}
N 940 -600 1000 -600 {lab=VDD}
N 1000 -720 1000 -600 {lab=VDD}
N 1180 -720 1180 -630 {lab=VDD}
N 1180 -600 1240 -600 {lab=VDD}
N 1240 -720 1240 -600 {lab=VDD}
N 640 -600 660 -600 {lab=pm}
N 640 -600 640 -540 {lab=pm}
N 640 -540 700 -540 {lab=pm}
N 700 -570 700 -540 {lab=pm}
N 700 -540 700 -150 {lab=pm}
N 880 -600 900 -600 {lab=pm}
N 1120 -600 1140 -600 {lab=pm}
N 940 -570 940 -520 {lab=nz}
N 1180 -570 1180 -520 {lab=VSTARVE}
N 1500 -720 1500 -630 {lab=VDD}
N 1500 -600 1560 -600 {lab=VDD}
N 1500 -480 1560 -480 {lab=VDD}
N 1560 -720 1560 -600 {lab=VDD}
N 1560 -600 1560 -480 {lab=VDD}
N 1500 -570 1500 -540 {lab=px}
N 1500 -540 1500 -510 {lab=px}
N 1440 -480 1460 -480 {lab=VSS}
N 1500 -450 1500 -420 {lab=vbpd}
N 1380 -420 1500 -420 {lab=vbpd}
N 1380 -600 1380 -420 {lab=vbpd}
N 1380 -600 1460 -600 {lab=vbpd}
N 1500 -90 1500 0 {lab=VSS}
N 1500 -240 1560 -240 {lab=VSS}
N 1500 -120 1560 -120 {lab=VSS}
N 1560 -240 1560 -120 {lab=VSS}
N 1560 -120 1560 0 {lab=VSS}
N 1500 -210 1500 -180 {lab=ny}
N 1500 -180 1500 -150 {lab=ny}
N 1500 -320 1500 -270 {lab=nz}
N 1440 -240 1460 -240 {lab=VDD}
N 1440 -120 1460 -120 {lab=vbnd}
N 1860 -720 1860 -630 {lab=VDD}
N 1860 -600 1920 -600 {lab=VDD}
N 1920 -720 1920 -600 {lab=VDD}
N 2100 -720 2100 -630 {lab=VDD}
N 2100 -600 2160 -600 {lab=VDD}
N 2160 -720 2160 -600 {lab=VDD}
N 1800 -600 1820 -600 {lab=o1}
N 1800 -600 1800 -540 {lab=o1}
N 1800 -540 1860 -540 {lab=o1}
N 1860 -570 1860 -540 {lab=o1}
N 1860 -540 1860 -430 {lab=o1}
N 2040 -600 2060 -600 {lab=o1}
N 2100 -570 2100 -520 {lab=vbnd}
N 2100 -520 2100 -430 {lab=vbnd}
N 2100 -520 2200 -520 {lab=vbnd}
N 1800 -400 1820 -400 {lab=nz}
N 2040 -400 2060 -400 {lab=vref}
N 1860 -400 1920 -400 {lab=VSS}
N 1920 -450 1920 -400 {lab=VSS}
N 2100 -400 2160 -400 {lab=VSS}
N 2160 -450 2160 -400 {lab=VSS}
N 1860 -370 1860 -320 {lab=tail}
N 2100 -370 2100 -320 {lab=tail}
N 1860 -320 1980 -320 {lab=tail}
N 1980 -320 2100 -320 {lab=tail}
N 1980 -320 1980 -280 {lab=tail}
N 2460 -720 2460 -590 {lab=VDD}
N 2460 -530 2460 -510 {lab=d1}
N 2460 -510 2460 -490 {lab=d1}
N 2460 -430 2460 -410 {lab=d2}
N 2460 -410 2460 -390 {lab=d2}
N 2460 -330 2460 -310 {lab=vref}
N 2460 -310 2460 -290 {lab=vref}
N 2460 -230 2460 -210 {lab=d4}
N 2460 -210 2460 -190 {lab=d4}
N 2460 -130 2460 0 {lab=VSS}
N 2400 -560 2440 -560 {lab=VSS}
N 2400 -460 2440 -460 {lab=VSS}
N 2400 -360 2440 -360 {lab=VSS}
N 2400 -260 2440 -260 {lab=VSS}
N 2400 -160 2440 -160 {lab=VSS}
N 2400 -560 2400 -460 {lab=VSS}
N 2400 -460 2400 -360 {lab=VSS}
N 2400 -360 2400 -260 {lab=VSS}
N 2400 -260 2400 -160 {lab=VSS}
N 2400 -160 2400 0 {lab=VSS}
N 40 -720 700 -720 {lab=VDD}
N 700 -720 760 -720 {lab=VDD}
N 760 -720 940 -720 {lab=VDD}
N 940 -720 1000 -720 {lab=VDD}
N 1000 -720 1180 -720 {lab=VDD}
N 1180 -720 1240 -720 {lab=VDD}
N 1240 -720 1500 -720 {lab=VDD}
N 1500 -720 1560 -720 {lab=VDD}
N 1560 -720 1860 -720 {lab=VDD}
N 1860 -720 1920 -720 {lab=VDD}
N 1920 -720 2100 -720 {lab=VDD}
N 2100 -720 2160 -720 {lab=VDD}
N 2160 -720 2460 -720 {lab=VDD}
N 40 0 220 0 {lab=VSS}
N 220 0 280 0 {lab=VSS}
N 280 0 460 0 {lab=VSS}
N 460 0 520 0 {lab=VSS}
N 520 0 700 0 {lab=VSS}
N 700 0 760 0 {lab=VSS}
N 760 0 940 0 {lab=VSS}
N 940 0 1000 0 {lab=VSS}
N 1000 0 1500 0 {lab=VSS}
N 1500 0 1560 0 {lab=VSS}
N 1560 0 2400 0 {lab=VSS}
N 2400 0 2460 0 {lab=VSS}
N 2820 -680 2860 -680 {lab=vbpd}
N 2890 -660 2890 -640 {lab=VSS}
N 2920 -680 3020 -680 {lab=VBP_BIG}
N 3020 -680 3020 -580 {lab=VBP_BIG}
N 3020 -520 3020 -500 {lab=VBP_BIG}
N 3020 -500 3160 -500 {lab=VBP_BIG}
N 3160 -680 3160 -500 {lab=VBP_BIG}
N 2960 -550 2980 -550 {lab=VDD}
N 3020 -550 3080 -550 {lab=VSS}
N 3080 -590 3080 -550 {lab=VSS}
N 3020 -680 3160 -680 {lab=VBP_BIG}
N 3160 -680 3240 -680 {lab=VBP_BIG}
N 2820 -380 2860 -380 {lab=vbpd}
N 2890 -360 2890 -340 {lab=VSS}
N 2920 -380 3020 -380 {lab=VBP_SMALL}
N 3020 -380 3020 -280 {lab=VBP_SMALL}
N 3020 -220 3020 -200 {lab=VBP_SMALL}
N 3020 -200 3160 -200 {lab=VBP_SMALL}
N 3160 -380 3160 -200 {lab=VBP_SMALL}
N 2960 -250 2980 -250 {lab=VDD}
N 3020 -250 3080 -250 {lab=VSS}
N 3080 -290 3080 -250 {lab=VSS}
N 3020 -380 3160 -380 {lab=VBP_SMALL}
N 3160 -380 3240 -380 {lab=VBP_SMALL}
N 3460 -680 3500 -680 {lab=vbnd}
N 3530 -660 3530 -640 {lab=VSS}
N 3560 -680 3660 -680 {lab=VBN_BIG}
N 3660 -680 3660 -590 {lab=VBN_BIG}
N 3700 -620 3760 -620 {lab=VSS}
N 3700 -590 3760 -590 {lab=VSS}
N 3700 -560 3760 -560 {lab=VSS}
N 3760 -620 3760 -590 {lab=VSS}
N 3760 -590 3760 -560 {lab=VSS}
N 3760 -560 3760 -530 {lab=VSS}
N 3660 -680 3880 -680 {lab=VBN_BIG}
N 3460 -380 3500 -380 {lab=vbnd}
N 3530 -360 3530 -340 {lab=VSS}
N 3560 -380 3660 -380 {lab=VBN_SMALL}
N 3660 -380 3660 -290 {lab=VBN_SMALL}
N 3700 -320 3760 -320 {lab=VSS}
N 3700 -290 3760 -290 {lab=VSS}
N 3700 -260 3760 -260 {lab=VSS}
N 3760 -320 3760 -290 {lab=VSS}
N 3760 -290 3760 -260 {lab=VSS}
N 3760 -260 3760 -230 {lab=VSS}
N 3660 -380 3880 -380 {lab=VBN_SMALL}
N 2820 -80 3020 -80 {lab=nz}
N 3020 -80 3020 20 {lab=nz}
N 3020 80 3020 100 {lab=nz}
N 3020 100 3160 100 {lab=nz}
N 3160 -80 3160 100 {lab=nz}
N 2960 50 2980 50 {lab=VDD}
N 3020 50 3080 50 {lab=VSS}
N 3080 10 3080 50 {lab=VSS}
N 3020 -80 3160 -80 {lab=nz}
N 3460 -80 3560 -80 {lab=VSTARVE}
N 3560 -80 3620 -80 {lab=VSTARVE}
N 3560 -80 3560 10 {lab=VSTARVE}
N 3560 10 3580 10 {lab=VSTARVE}
N 3620 -80 3620 -20 {lab=VSTARVE}
N 3620 40 3620 70 {lab=VSS}
N 3620 10 3680 10 {lab=VSS}
N 3680 10 3680 70 {lab=VSS}
N 3620 -80 3780 -80 {lab=VSTARVE}
N 3780 -80 3780 10 {lab=VSTARVE}
N 3820 -20 3880 -20 {lab=VSS}
N 3820 10 3880 10 {lab=VSS}
N 3820 40 3880 40 {lab=VSS}
N 3880 -20 3880 10 {lab=VSS}
N 3880 10 3880 40 {lab=VSS}
N 3880 40 3880 70 {lab=VSS}
N 3780 -80 4000 -80 {lab=VSTARVE}
C {devices/iopin.sym} 40 -720 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -180 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} 3240 -680 0 0 {name=p4 lab=VBP_BIG}
C {devices/opin.sym} 3240 -380 0 0 {name=p5 lab=VBP_SMALL}
C {devices/opin.sym} 3880 -680 0 0 {name=p6 lab=VBN_BIG}
C {devices/opin.sym} 3880 -380 0 0 {name=p7 lab=VBN_SMALL}
C {devices/opin.sym} 4000 -80 0 0 {name=p8 lab=VSTARVE}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 640 -120 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 460 -200 1 0 {name=l4 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 940 -200 1 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 -540 0 0 {name=l6 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l7 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l8 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 940 -520 3 0 {name=l9 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 1180 -520 3 0 {name=l10 sig_type=std_logic lab=VSTARVE}
C {devices/lab_pin.sym} 1500 -540 0 1 {name=l11 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 1440 -480 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l13 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 1500 -180 0 1 {name=l14 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 1500 -320 1 0 {name=l15 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 1440 -240 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 -120 0 0 {name=l17 sig_type=std_logic lab=vbnd}
C {devices/lab_pin.sym} 1800 -540 0 0 {name=l18 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2040 -600 0 0 {name=l19 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2200 -520 0 1 {name=l20 sig_type=std_logic lab=vbnd}
C {devices/lab_pin.sym} 1800 -400 0 0 {name=l21 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 2040 -400 0 0 {name=l22 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1920 -450 1 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 -450 1 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 -280 3 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2460 -510 0 1 {name=l26 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2460 -410 0 1 {name=l27 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2460 -310 0 1 {name=l28 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2460 -210 0 1 {name=l29 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 2820 -680 0 0 {name=l30 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 2890 -640 3 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 -550 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3080 -590 1 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -380 0 0 {name=l34 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 2890 -340 3 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 -250 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3080 -290 1 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3460 -680 0 0 {name=l38 sig_type=std_logic lab=vbnd}
C {devices/lab_pin.sym} 3530 -640 3 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3760 -530 3 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3460 -380 0 0 {name=l41 sig_type=std_logic lab=vbnd}
C {devices/lab_pin.sym} 3530 -340 3 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3760 -230 3 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -80 0 0 {name=l44 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 2960 50 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3080 10 1 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3460 -80 0 0 {name=l47 sig_type=std_logic lab=VSTARVE}
C {devices/lab_pin.sym} 3620 70 3 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3680 70 3 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3880 70 3 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=MN0
W=20
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 440 -120 0 0 {name=MNFP
W=20
L=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 -120 0 0 {name=MNPM
W=20
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 920 -120 0 0 {name=MNT
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 -600 0 0 {name=MP0
W=16
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 920 -600 0 0 {name=MPFN
W=16
L=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -600 0 0 {name=MPST
W=16
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -600 0 0 {name=MDPS
W=2.02
L=0.18
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -480 0 0 {name=MDPW
W=1.82
L=0.15
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -240 0 0 {name=MDNW
W=0.91
L=0.15
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -120 0 0 {name=MDNS
W=0.91
L=0.4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -600 0 0 {name=M3
W=4
L=0.75
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -600 0 0 {name=M4
W=4
L=0.75
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 -400 0 0 {name=M1
W=6
L=0.45
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -400 0 0 {name=M2
W=6
L=0.45
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2460 -560 2 1 {name=R1
L=7
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2460 -460 2 1 {name=R2
L=7
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2460 -360 2 1 {name=R3
L=7
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2460 -260 2 1 {name=R4
L=7
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2460 -160 2 1 {name=R5
L=7
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2890 -680 1 1 {name=RPB
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -550 0 0 {name=CPB
W=20
L=3
nf=1
mult=26
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 2890 -380 1 1 {name=RPS
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -250 0 0 {name=CPS
W=20
L=3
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
C {sky130_fd_pr/res_high_po_0p35.sym} 3530 -680 1 1 {name=RNB
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -590 0 0 {name=CNB
W=20
L=3
nf=1
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 3530 -380 1 1 {name=RNS
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -290 0 0 {name=CNS
W=20
L=3
nf=1
mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3000 50 0 0 {name=CZ
W=20
L=3
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3600 10 0 0 {name=MST
W=2
L=1.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3800 10 0 0 {name=CST
W=20
L=3
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
