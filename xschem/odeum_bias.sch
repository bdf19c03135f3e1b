v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -480 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 -440 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -200 -400 0 0 {name=p_EN lab=EN}
C {devices/opin.sym} -200 -360 0 0 {name=p_PBIAS lab=PBIAS}
C {devices/opin.sym} -200 -320 0 0 {name=p_PCAS lab=PCAS}
C {devices/opin.sym} -200 -280 0 0 {name=p_NBIAS lab=NBIAS}
C {devices/opin.sym} -200 -240 0 0 {name=p_NCAS lab=NCAS}
C {devices/opin.sym} -200 -200 0 0 {name=p_BIAS_OK lab=BIAS_OK}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {unit 2/4, mirror leg} 40 36 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {unit 2/4, diode leg} 280 36 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {unit sink 1/4, weak inversion} 40 236 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=MN2_0 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 0 {name=l13 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l14 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 260 230 0 0 {name=l15 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 260 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {K = 8 copies of the unit} 280 236 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=MN2_1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 170 0 0 {name=l17 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l18 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 460 230 0 0 {name=l19 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 460 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {K = 8 copies of the unit} 480 236 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MN2_2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 0 {name=l21 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 620 200 0 0 {name=l22 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 660 230 0 0 {name=l23 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 660 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {K = 8 copies of the unit} 680 236 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MN2_3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l25 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l26 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 860 230 0 0 {name=l27 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 860 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {K = 8 copies of the unit} 880 236 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MN2_4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l29 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l30 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l31 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {K = 8 copies of the unit} 1080 236 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MN2_5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l33 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l34 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l35 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {K = 8 copies of the unit} 1280 236 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MN2_6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l37 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l38 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l39 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {K = 8 copies of the unit} 1480 236 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 200 0 0 {name=MN2_7 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 170 0 0 {name=l41 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l42 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1660 230 0 0 {name=l43 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {K = 8 copies of the unit} 1680 236 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 400 0 0 {name=RB_0 W=2 L=595 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 370 0 0 {name=l45 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 240 430 0 0 {name=l46 sig_type=std_logic lab=RB_0}
C {devices/lab_pin.sym} 220 400 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {R_B segment, 2 um wide} 280 436 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 440 400 0 0 {name=RB_1 W=2 L=595 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 370 0 0 {name=l48 sig_type=std_logic lab=RB_0}
C {devices/lab_pin.sym} 440 430 0 0 {name=l49 sig_type=std_logic lab=RB_1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {R_B segment, 2 um wide} 480 436 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 400 0 0 {name=RB_2 W=2 L=595 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 370 0 0 {name=l51 sig_type=std_logic lab=RB_1}
C {devices/lab_pin.sym} 640 430 0 0 {name=l52 sig_type=std_logic lab=RB_2}
C {devices/lab_pin.sym} 620 400 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {R_B segment, 2 um wide} 680 436 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 840 400 0 0 {name=RB_3 W=2 L=595 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 370 0 0 {name=l54 sig_type=std_logic lab=RB_2}
C {devices/lab_pin.sym} 840 430 0 0 {name=l55 sig_type=std_logic lab=RB_3}
C {devices/lab_pin.sym} 820 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {R_B segment, 2 um wide} 880 436 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 400 0 0 {name=RB_4 W=2 L=595 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l57 sig_type=std_logic lab=RB_3}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l58 sig_type=std_logic lab=RB_4}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {R_B segment, 2 um wide} 1080 436 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1240 400 0 0 {name=RB_5 W=2 L=595 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 370 0 0 {name=l60 sig_type=std_logic lab=RB_4}
C {devices/lab_pin.sym} 1240 430 0 0 {name=l61 sig_type=std_logic lab=RB_5}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {R_B segment, 2 um wide} 1280 436 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 400 0 0 {name=RB_6 W=2 L=595 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l63 sig_type=std_logic lab=RB_5}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l64 sig_type=std_logic lab=RB_6}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {R_B segment, 2 um wide} 1480 436 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1640 400 0 0 {name=RB_7 W=2 L=595 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 370 0 0 {name=l66 sig_type=std_logic lab=RB_6}
C {devices/lab_pin.sym} 1640 430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {R_B segment, 2 um wide} 1680 436 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPC1 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l69 sig_type=std_logic lab=PC1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l70 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 20 570 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {long diode: unit source V_DS near 0.3 V} 40 636 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPC2 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l73 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l74 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 20 770 0 0 {name=l75 sig_type=std_logic lab=PC1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNC L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l77 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l78 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {unit sink} 40 1036 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 600 0 0 {name=MPN L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 630 0 0 {name=l81 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 220 600 0 0 {name=l82 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 260 570 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {unit 2/4} 280 636 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 800 0 0 {name=MNN1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 770 0 0 {name=l85 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 220 800 0 0 {name=l86 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 260 830 0 0 {name=l87 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} 260 800 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {replica of the 1/1 cascode} 280 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1000 0 0 {name=MNN2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 970 0 0 {name=l89 sig_type=std_logic lab=NY2}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l90 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 260 1030 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 1000 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {sets NY near 0.15 V} 280 1036 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1200 0 0 {name=MNN3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l93 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l94 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l95 sig_type=std_logic lab=NY2}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=MPU1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 630 0 0 {name=l97 sig_type=std_logic lab=PU1}
C {devices/lab_pin.sym} 460 600 0 0 {name=l98 sig_type=std_logic lab=BIAS_OK}
C {devices/lab_pin.sym} 500 570 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 600 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {weak pull-up, off once BIAS_OK} 520 636 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 800 0 0 {name=MPU2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 830 0 0 {name=l101 sig_type=std_logic lab=PU2}
C {devices/lab_pin.sym} 460 800 0 0 {name=l102 sig_type=std_logic lab=BIAS_OK}
C {devices/lab_pin.sym} 500 770 0 0 {name=l103 sig_type=std_logic lab=PU1}
C {devices/lab_pin.sym} 500 800 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {weak pull-up} 520 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1000 0 0 {name=MPU3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l105 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l106 sig_type=std_logic lab=BIAS_OK}
C {devices/lab_pin.sym} 500 970 0 0 {name=l107 sig_type=std_logic lab=PU2}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {weak pull-up} 520 1036 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MSB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l109 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 700 600 0 0 {name=l110 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 740 630 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 600 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {ends start-up at 10 to 30% of I} 760 636 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MSU1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 0 {name=l113 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 700 800 0 0 {name=l114 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 740 830 0 0 {name=l115 sig_type=std_logic lab=SU1}
C {devices/lab_pin.sym} 740 800 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {about 1 uA from PBIAS} 760 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MSU2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 0 {name=l117 sig_type=std_logic lab=SU1}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l118 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 740 1030 0 0 {name=l119 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=MSE L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l121 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l122 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {no start-up current in power-down} 760 1236 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MSI_0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l125 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l126 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l127 sig_type=std_logic lab=SI_0}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {share of start-up current into NBIAS} 2440 636 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MSI_1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l129 sig_type=std_logic lab=SI_0}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l130 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l131 sig_type=std_logic lab=SI_1}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {share of start-up current into NBIAS} 2640 636 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MSI_2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l133 sig_type=std_logic lab=SI_1}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l134 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l135 sig_type=std_logic lab=SI_2}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {share of start-up current into NBIAS} 2840 636 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MSI_3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l137 sig_type=std_logic lab=SI_2}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l138 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l139 sig_type=std_logic lab=SI}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {share of start-up current into NBIAS} 3040 636 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MSIE L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l141 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l142 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l143 sig_type=std_logic lab=SI}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 600 0 0 {name=RD_0 W=1 L=650 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 570 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 630 0 0 {name=l146 sig_type=std_logic lab=RD_0}
C {devices/lab_pin.sym} 940 600 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {R_D segment, trip near 0.7 I} 1000 636 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1160 600 0 0 {name=RD_1 W=1 L=650 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 570 0 0 {name=l148 sig_type=std_logic lab=RD_0}
C {devices/lab_pin.sym} 1160 630 0 0 {name=l149 sig_type=std_logic lab=RD_1}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {R_D segment, trip near 0.7 I} 1200 636 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1360 600 0 0 {name=RD_2 W=1 L=650 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 570 0 0 {name=l151 sig_type=std_logic lab=RD_1}
C {devices/lab_pin.sym} 1360 630 0 0 {name=l152 sig_type=std_logic lab=RD_2}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l153 sig_type=std_logic lab=VSS}
T {R_D segment, trip near 0.7 I} 1400 636 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1560 600 0 0 {name=RD_3 W=1 L=650 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 570 0 0 {name=l154 sig_type=std_logic lab=RD_2}
C {devices/lab_pin.sym} 1560 630 0 0 {name=l155 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {R_D segment, trip near 0.7 I} 1600 636 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 800 0 0 {name=MPD_0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 830 0 0 {name=l157 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 940 800 0 0 {name=l158 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 980 770 0 0 {name=l159 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 980 800 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {unit copy, degenerated} 1000 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 800 0 0 {name=MPD_1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 830 0 0 {name=l161 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l162 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 770 0 0 {name=l163 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {unit copy, degenerated} 1200 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 800 0 0 {name=MPD_2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 830 0 0 {name=l165 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l166 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1380 770 0 0 {name=l167 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {unit copy, degenerated} 1400 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=MPD_3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 830 0 0 {name=l169 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l170 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1580 770 0 0 {name=l171 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {unit copy, degenerated} 1600 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=MND L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 0 {name=l173 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l174 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 980 1030 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {unit sink} 1000 1036 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MPO1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l177 sig_type=std_logic lab=OK1}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l178 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MPO2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l181 sig_type=std_logic lab=BIAS_OK}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l182 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l183 sig_type=std_logic lab=OK1}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2040 600 0 0 {name=MNO1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 570 0 0 {name=l185 sig_type=std_logic lab=BIAS_OK}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l186 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 2060 630 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2040 800 0 0 {name=MNO2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 770 0 0 {name=l189 sig_type=std_logic lab=BIAS_OK}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l190 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 2060 830 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 800 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {low until start-up has ended} 2080 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPEN L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l193 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l194 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNEN L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l197 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l198 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 1300 0 0 {name=MPPB L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1330 0 0 {name=l201 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l202 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 260 1270 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 1300 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {pulls PBIAS to VDD} 280 1336 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1300 0 0 {name=MPPC L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1330 0 0 {name=l205 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 460 1300 0 0 {name=l206 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 500 1270 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {pulls PCAS to VDD} 520 1336 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1500 0 0 {name=MNNB L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1470 0 0 {name=l209 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l210 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 1500 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {pulls NBIAS to VSS} 280 1536 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1500 0 0 {name=MNNC L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l213 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 460 1500 0 0 {name=l214 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {pulls NCAS to VSS} 520 1536 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=MPDR L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1330 0 0 {name=l217 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l218 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 740 1270 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {holds BIAS_OK low} 760 1336 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1300 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 1270 0 0 {name=l221 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1000 1330 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1040 1336 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1300 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l223 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1240 1336 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 1300 0 0 {name=CW3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 1270 0 0 {name=l225 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 1400 1330 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1440 1336 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 1300 0 0 {name=CW4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1270 0 0 {name=l227 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1600 1330 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1640 1336 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 1300 0 0 {name=CW5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1270 0 0 {name=l229 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1800 1330 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {wire-load estimate} 1840 1336 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 1300 0 0 {name=CW6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1270 0 0 {name=l231 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 2000 1330 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {wire-load estimate} 2040 1336 0 0 0.15 0.15 {}
