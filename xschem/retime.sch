v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 120 0 0 {name=p4 lab=D}
C {ipin.sym} -400 160 0 0 {name=p5 lab=WIN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=INJEN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VBN}
C {ipin.sym} -400 280 0 0 {name=p8 lab=VBP}
C {opin.sym} -400 320 0 0 {name=p9 lab=SEL}
C {opin.sym} -400 360 0 0 {name=p10 lab=SELB}
C {asap7/pfet.sym} 0 0 0 0 {name=NPR1 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=r1}
T {2 fins: S1 charges in the 50 ps of setup left at ss} 30 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 0 0 0 {name=NPR2 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=r1}
C {lab_pin.sym} 220 30 0 0 {name=l8 sig_type=std_logic lab=S1}
T {2 fins: clock next to the output, as NPR1} 230 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 0 0 0 {name=NNR1 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=S1}
C {lab_pin.sym} 420 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {1 fin: minimum} 430 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 0 0 0 {name=NPR3 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=CK}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l16 sig_type=std_logic lab=X}
T {1 fin: precharge} 630 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 0 0 0 {name=NNR2 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=S1}
C {lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 30 0 0 {name=l20 sig_type=std_logic lab=r2}
T {1 fin: clock to Q 14 ps at tt} 830 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 0 0 0 {name=NNR3 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1020 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1020 30 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {1 fin: evaluate clock} 1030 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 200 0 0 {name=NPR4 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 200 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l28 sig_type=std_logic lab=QB}
T {1 fin: drives one inverter} 30 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 200 0 0 {name=NNR4 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 180 200 0 0 {name=l29 sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 200 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 170 0 0 {name=l31 sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 230 0 0 {name=l32 sig_type=std_logic lab=r3}
T {1 fin: output latch clock} 230 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 200 0 0 {name=NNR5 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 380 200 0 0 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 200 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 170 0 0 {name=l35 sig_type=std_logic lab=r3}
C {lab_pin.sym} 420 230 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {1 fin: output latch} 430 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 200 0 0 {name=NPR5 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 580 200 0 0 {name=l37 sig_type=std_logic lab=QB}
C {lab_pin.sym} 620 200 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 170 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 230 0 0 {name=l40 sig_type=std_logic lab=Q}
T {1 fin: static Q, timing not critical} 630 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 200 0 0 {name=NNR6 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 780 200 0 0 {name=l41 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 170 0 0 {name=l43 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 230 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {1 fin: static Q} 830 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 200 0 0 {name=NPR6 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 980 200 0 0 {name=l45 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 200 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 170 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 230 0 0 {name=l48 sig_type=std_logic lab=G}
T {1 fin: G settles well inside the closed window} 1030 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 400 0 0 {name=NPR7 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=INJEN}
C {lab_pin.sym} 20 400 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 370 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l52 sig_type=std_logic lab=G}
T {1 fin: INJEN low forces G high} 30 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 400 0 0 {name=NNR7 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 180 400 0 0 {name=l53 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 400 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 370 0 0 {name=l55 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 430 0 0 {name=l56 sig_type=std_logic lab=r4}
T {1 fin: minimum} 230 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 400 0 0 {name=NNR8 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 380 400 0 0 {name=l57 sig_type=std_logic lab=INJEN}
C {lab_pin.sym} 420 400 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 370 0 0 {name=l59 sig_type=std_logic lab=r4}
C {lab_pin.sym} 420 430 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {1 fin: minimum} 430 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 400 0 0 {name=NPR8 model=pmos_lvt l=20n nfin=32 spiceprefix=""}
C {lab_pin.sym} 580 400 0 0 {name=l61 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 400 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 370 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 430 0 0 {name=l64 sig_type=std_logic lab=r5}
T {32 fins: opens the window in time at ss with doubled wires} 630 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 400 0 0 {name=NPR9 model=pmos_lvt l=20n nfin=16 spiceprefix=""}
C {lab_pin.sym} 780 400 0 0 {name=l65 sig_type=std_logic lab=G}
C {lab_pin.sym} 820 400 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 370 0 0 {name=l67 sig_type=std_logic lab=r5}
C {lab_pin.sym} 820 430 0 0 {name=l68 sig_type=std_logic lab=r6}
T {16 fins: keeps the stack from the starve device} 830 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 400 0 0 {name=NPR10 model=pmos_lvt l=20n nfin=12 spiceprefix=""}
C {lab_pin.sym} 980 400 0 0 {name=l69 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 1020 400 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 370 0 0 {name=l71 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1020 430 0 0 {name=l72 sig_type=std_logic lab=W}
T {12 fins: WIN device next to the output, 6 more fins on N2} 1030 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 600 0 0 {name=NNR9 model=nmos_lvt l=20n nfin=8 spiceprefix=""}
C {lab_pin.sym} -20 600 0 0 {name=l73 sig_type=std_logic lab=WIN}
C {lab_pin.sym} 20 600 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 570 0 0 {name=l75 sig_type=std_logic lab=W}
C {lab_pin.sym} 20 630 0 0 {name=l76 sig_type=std_logic lab=r7}
T {8 fins: falling W starved by VBN} 30 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 600 0 0 {name=NNR10 model=nmos_lvt l=20n nfin=24 spiceprefix=""}
C {lab_pin.sym} 180 600 0 0 {name=l77 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 600 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 570 0 0 {name=l79 sig_type=std_logic lab=r7}
C {lab_pin.sym} 220 630 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {24 fins: closes the window before FB falls at ss with doubled wires} 230 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 600 0 0 {name=NNR11 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 380 600 0 0 {name=l81 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 600 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 570 0 0 {name=l83 sig_type=std_logic lab=W}
C {lab_pin.sym} 420 630 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {1 fin: not starved, so INJEN low clears SEL at once} 430 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 600 0 0 {name=NPR11 model=pmos_lvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 580 600 0 0 {name=l85 sig_type=std_logic lab=W}
C {lab_pin.sym} 620 600 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 570 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 630 0 0 {name=l88 sig_type=std_logic lab=WB}
T {4 fins: first stage of the SEL driver} 630 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 600 0 0 {name=NNR12 model=nmos_lvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 780 600 0 0 {name=l89 sig_type=std_logic lab=W}
C {lab_pin.sym} 820 600 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 570 0 0 {name=l91 sig_type=std_logic lab=WB}
C {lab_pin.sym} 820 630 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {4 fins: first stage of the SEL driver} 830 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 600 0 0 {name=NPR12 model=pmos_lvt l=20n nfin=10 spiceprefix=""}
C {lab_pin.sym} 980 600 0 0 {name=l93 sig_type=std_logic lab=WB}
C {lab_pin.sym} 1020 600 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 570 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 630 0 0 {name=l96 sig_type=std_logic lab=SEL}
T {10 fins: 32 fins of mux select and 2 fF at wscale 2} 1030 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 800 0 0 {name=NNR13 model=nmos_lvt l=20n nfin=10 spiceprefix=""}
C {lab_pin.sym} -20 800 0 0 {name=l97 sig_type=std_logic lab=WB}
C {lab_pin.sym} 20 800 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 770 0 0 {name=l99 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 20 830 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {10 fins: 32 fins of mux select and 2 fF at wscale 2} 30 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 800 0 0 {name=NPR13 model=pmos_lvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 180 800 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 770 0 0 {name=l103 sig_type=std_logic lab=W}
C {lab_pin.sym} 220 830 0 0 {name=l104 sig_type=std_logic lab=WT}
T {4 fins: pass gate matches the first inverter} 230 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 800 0 0 {name=NNR14 model=nmos_lvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 380 800 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 800 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 770 0 0 {name=l107 sig_type=std_logic lab=WT}
C {lab_pin.sym} 420 830 0 0 {name=l108 sig_type=std_logic lab=W}
T {4 fins: pass gate, SEL and SELB within 2 ps} 430 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 800 0 0 {name=NPR14 model=pmos_lvt l=20n nfin=10 spiceprefix=""}
C {lab_pin.sym} 580 800 0 0 {name=l109 sig_type=std_logic lab=WT}
C {lab_pin.sym} 620 800 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 770 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 830 0 0 {name=l112 sig_type=std_logic lab=SELB}
T {10 fins: same as the SEL driver} 630 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 800 0 0 {name=NNR15 model=nmos_lvt l=20n nfin=10 spiceprefix=""}
C {lab_pin.sym} 780 800 0 0 {name=l113 sig_type=std_logic lab=WT}
C {lab_pin.sym} 820 800 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 770 0 0 {name=l115 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 820 830 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {10 fins: same as the SEL driver} 830 840 0 0 0.15 0.15 {}
C {capa.sym} 0 1100 0 0 {name=C1 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 0 1070 0 0 {name=l117 sig_type=std_logic lab=G}
C {lab_pin.sym} 0 1130 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {capa.sym} 120 1100 0 0 {name=C2 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 120 1070 0 0 {name=l119 sig_type=std_logic lab=Q}
C {lab_pin.sym} 120 1130 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1100 0 0 {name=C3 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 240 1070 0 0 {name=l121 sig_type=std_logic lab=QB}
C {lab_pin.sym} 240 1130 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1100 0 0 {name=C4 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 360 1070 0 0 {name=l123 sig_type=std_logic lab=S1}
C {lab_pin.sym} 360 1130 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {capa.sym} 480 1100 0 0 {name=C5 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 480 1070 0 0 {name=l125 sig_type=std_logic lab=W}
C {lab_pin.sym} 480 1130 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1100 0 0 {name=C6 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 600 1070 0 0 {name=l127 sig_type=std_logic lab=WB}
C {lab_pin.sym} 600 1130 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1100 0 0 {name=C7 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 720 1070 0 0 {name=l129 sig_type=std_logic lab=WT}
C {lab_pin.sym} 720 1130 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {capa.sym} 840 1100 0 0 {name=C8 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 840 1070 0 0 {name=l131 sig_type=std_logic lab=X}
C {lab_pin.sym} 840 1130 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {capa.sym} 960 1100 0 0 {name=C9 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 960 1070 0 0 {name=l133 sig_type=std_logic lab=r1}
C {lab_pin.sym} 960 1130 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1100 0 0 {name=C10 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 1080 1070 0 0 {name=l135 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1080 1130 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1100 0 0 {name=C11 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 1200 1070 0 0 {name=l137 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1200 1130 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 1100 0 0 {name=C12 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 1320 1070 0 0 {name=l139 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1320 1130 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {capa.sym} 1440 1100 0 0 {name=C13 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 1440 1070 0 0 {name=l141 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1440 1130 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {capa.sym} 1560 1100 0 0 {name=C14 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 1560 1070 0 0 {name=l143 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1560 1130 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {capa.sym} 1680 1100 0 0 {name=C15 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 1680 1070 0 0 {name=l145 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1680 1130 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {Retiming flop and starved window gate} -400 -120 0 0 0.2 0.2 {}
T {SEL = Q and not WIN and INJEN} -400 -95 0 0 0.2 0.2 {}
