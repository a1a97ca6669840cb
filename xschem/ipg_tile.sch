v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 240 -80 240 -100 {lab=VDD}
N 240 80 240 100 {lab=VSS}
N 720 -80 720 -100 {lab=VDD}
N 720 80 720 100 {lab=VSS}
N 240 -400 240 -420 {lab=VDD}
N 240 -240 240 -220 {lab=VSS}
N 720 -400 720 -420 {lab=VDD}
N 720 -240 720 -220 {lab=VSS}
C {devices/iopin.sym} 80 -480 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 80 160 0 1 {name=p2 lab=VSS}
C {devices/opin.sym} 340 0 0 0 {name=p3 lab=OUT_LL}
C {devices/opin.sym} 820 0 0 0 {name=p4 lab=OUT_LR}
C {devices/opin.sym} 340 -320 0 0 {name=p5 lab=OUT_UL}
C {devices/opin.sym} 820 -320 0 0 {name=p6 lab=OUT_UR}
C {devices/ipin.sym} 140 -40 0 0 {name=p7 lab=VBP_LL}
C {devices/ipin.sym} 620 -40 0 0 {name=p8 lab=VBP_LR}
C {devices/ipin.sym} 140 -360 0 0 {name=p9 lab=VBP_UL}
C {devices/ipin.sym} 620 -360 0 0 {name=p10 lab=VBP_UR}
C {devices/ipin.sym} 140 40 0 0 {name=p11 lab=VBN_LL}
C {devices/ipin.sym} 620 40 0 0 {name=p12 lab=VBN_LR}
C {devices/ipin.sym} 140 -280 0 0 {name=p13 lab=VBN_UL}
C {devices/ipin.sym} 620 -280 0 0 {name=p14 lab=VBN_UR}
C {devices/ipin.sym} 140 -20 0 0 {name=p15 lab=SP_LL}
C {devices/ipin.sym} 620 -20 0 0 {name=p16 lab=SP_LR}
C {devices/ipin.sym} 140 -340 0 0 {name=p17 lab=SP_UL}
C {devices/ipin.sym} 620 -340 0 0 {name=p18 lab=SP_UR}
C {devices/ipin.sym} 140 20 0 0 {name=p19 lab=SN_LL}
C {devices/ipin.sym} 620 20 0 0 {name=p20 lab=SN_LR}
C {devices/ipin.sym} 140 -300 0 0 {name=p21 lab=SN_UL}
C {devices/ipin.sym} 620 -300 0 0 {name=p22 lab=SN_UR}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -420 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -220 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {ipg_cell.sym} 240 0 0 0 {name=XLL}
C {ipg_cell.sym} 720 0 0 0 {name=XLR}
C {ipg_cell.sym} 240 -320 0 0 {name=XUL}
C {ipg_cell.sym} 720 -320 0 0 {name=XUR}
