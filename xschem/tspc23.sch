v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CKI}
C {ipin.sym} -400 120 0 0 {name=p4 lab=MODI}
C {ipin.sym} -400 160 0 0 {name=p5 lab=P}
C {opin.sym} -400 200 0 0 {name=p6 lab=CKO}
C {opin.sym} -400 240 0 0 {name=p7 lab=MODO}
C {asap7/pfet.sym} 0 0 0 0 {name=NPA1 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 20 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=S1A}
T {2 fins: three-high stack sets the /3 limit, 12 GHz at ss} 30 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 0 0 0 {name=NPA2 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l8 sig_type=std_logic lab=sa1}
T {2 fins: three-high stack} 230 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 0 0 0 {name=NPA3 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=MODO}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 420 30 0 0 {name=l12 sig_type=std_logic lab=sa2}
T {2 fins: swallow term of the stack} 430 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 0 0 0 {name=NPA4 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=P}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 620 30 0 0 {name=l16 sig_type=std_logic lab=sa2}
T {2 fins: program term of the stack} 630 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 0 0 0 {name=NNA1 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=S1A}
C {lab_pin.sym} 820 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {1 fin: single device pull-down} 830 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 0 0 0 {name=NNA3 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=P}
C {lab_pin.sym} 1020 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=S1A}
C {lab_pin.sym} 1020 30 0 0 {name=l24 sig_type=std_logic lab=sa3}
T {1 fin: P on top shields S1A from MODO} 1030 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 200 0 0 {name=NNA2 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=MODO}
C {lab_pin.sym} 20 200 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=sa3}
C {lab_pin.sym} 20 230 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {1 fin: swallow pull-down} 30 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 200 0 0 {name=NPA5 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 180 200 0 0 {name=l29 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 220 200 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 170 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 230 0 0 {name=l32 sig_type=std_logic lab=XA}
T {1 fin: precharge has a half period} 230 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 200 0 0 {name=NNA4 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 380 200 0 0 {name=l33 sig_type=std_logic lab=S1A}
C {lab_pin.sym} 420 200 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 170 0 0 {name=l35 sig_type=std_logic lab=XA}
C {lab_pin.sym} 420 230 0 0 {name=l36 sig_type=std_logic lab=sa4}
T {1 fin: one evaluate device is enough} 430 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 200 0 0 {name=NNA5 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 580 200 0 0 {name=l37 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 620 200 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 170 0 0 {name=l39 sig_type=std_logic lab=sa4}
C {lab_pin.sym} 620 230 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {1 fin: evaluate clock} 630 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 200 0 0 {name=NPA6 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 780 200 0 0 {name=l41 sig_type=std_logic lab=XA}
C {lab_pin.sym} 820 200 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 170 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 230 0 0 {name=l44 sig_type=std_logic lab=A}
T {1 fin: drives the buffer and two gates} 830 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 200 0 0 {name=NNA6 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 980 200 0 0 {name=l45 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1020 200 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 170 0 0 {name=l47 sig_type=std_logic lab=A}
C {lab_pin.sym} 1020 230 0 0 {name=l48 sig_type=std_logic lab=sa5}
T {1 fin: output latch clock} 1030 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 400 0 0 {name=NNA7 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=XA}
C {lab_pin.sym} 20 400 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 370 0 0 {name=l51 sig_type=std_logic lab=sa5}
C {lab_pin.sym} 20 430 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {1 fin: output latch} 30 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 400 0 0 {name=NPM2 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 180 400 0 0 {name=l53 sig_type=std_logic lab=AB}
C {lab_pin.sym} 220 400 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 370 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 430 0 0 {name=l56 sig_type=std_logic lab=sm1}
T {1 fin: not on the fastest path} 230 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 400 0 0 {name=NPM1 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 380 400 0 0 {name=l57 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 420 400 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 370 0 0 {name=l59 sig_type=std_logic lab=sm1}
C {lab_pin.sym} 420 430 0 0 {name=l60 sig_type=std_logic lab=S1M}
T {1 fin: clock next to the output} 430 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 400 0 0 {name=NNM1 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 580 400 0 0 {name=l61 sig_type=std_logic lab=AB}
C {lab_pin.sym} 620 400 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 370 0 0 {name=l63 sig_type=std_logic lab=S1M}
C {lab_pin.sym} 620 430 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {1 fin: minimum} 630 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 800 400 0 0 {name=NPM3 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 780 400 0 0 {name=l65 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 820 400 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 370 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 430 0 0 {name=l68 sig_type=std_logic lab=XM}
T {1 fin: precharge} 830 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1000 400 0 0 {name=NNM2 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 980 400 0 0 {name=l69 sig_type=std_logic lab=S1M}
C {lab_pin.sym} 1020 400 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 370 0 0 {name=l71 sig_type=std_logic lab=XM}
C {lab_pin.sym} 1020 430 0 0 {name=l72 sig_type=std_logic lab=sm2}
T {2 fins: three-high stack pulls XM down for NPM4} 1030 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 600 0 0 {name=NNM3 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} -20 600 0 0 {name=l73 sig_type=std_logic lab=MODI}
C {lab_pin.sym} 20 600 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 570 0 0 {name=l75 sig_type=std_logic lab=sm2}
C {lab_pin.sym} 20 630 0 0 {name=l76 sig_type=std_logic lab=sm3}
T {2 fins: modulus gating merged here} 30 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 600 0 0 {name=NNM4 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 180 600 0 0 {name=l77 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 220 600 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 570 0 0 {name=l79 sig_type=std_logic lab=sm3}
C {lab_pin.sym} 220 630 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {2 fins: evaluate clock of the XM stack} 230 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 400 600 0 0 {name=NPM4 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 380 600 0 0 {name=l81 sig_type=std_logic lab=XM}
C {lab_pin.sym} 420 600 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 570 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 630 0 0 {name=l84 sig_type=std_logic lab=MODO}
T {2 fins: MODO drives five gate fins and 2 fF at wscale 2} 430 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 600 0 0 {name=NNM5 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 580 600 0 0 {name=l85 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 620 600 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 570 0 0 {name=l87 sig_type=std_logic lab=MODO}
C {lab_pin.sym} 620 630 0 0 {name=l88 sig_type=std_logic lab=sm4}
T {2 fins: MODO falls into 2 fF ahead of the retime sample} 630 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 800 600 0 0 {name=NNM6 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 780 600 0 0 {name=l89 sig_type=std_logic lab=XM}
C {lab_pin.sym} 820 600 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 570 0 0 {name=l91 sig_type=std_logic lab=sm4}
C {lab_pin.sym} 820 630 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {2 fins: output latch, as NNM5} 830 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1000 600 0 0 {name=NPB1 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 980 600 0 0 {name=l93 sig_type=std_logic lab=A}
C {lab_pin.sym} 1020 600 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 570 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 630 0 0 {name=l96 sig_type=std_logic lab=AB}
T {1 fin: light load on A} 1030 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 800 0 0 {name=NNB1 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} -20 800 0 0 {name=l97 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 800 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 770 0 0 {name=l99 sig_type=std_logic lab=AB}
C {lab_pin.sym} 20 830 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {1 fin: light load on A} 30 840 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 800 0 0 {name=NPB2 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 180 800 0 0 {name=l101 sig_type=std_logic lab=AB}
C {lab_pin.sym} 220 800 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 770 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 830 0 0 {name=l104 sig_type=std_logic lab=CKO}
T {2 fins: next cell clock, 8 gates and 1 fF} 230 840 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 400 800 0 0 {name=NNB2 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 380 800 0 0 {name=l105 sig_type=std_logic lab=AB}
C {lab_pin.sym} 420 800 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 770 0 0 {name=l107 sig_type=std_logic lab=CKO}
C {lab_pin.sym} 420 830 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {2 fins: next cell clock, 8 gates and 1 fF} 430 840 0 0 0.15 0.15 {}
C {capa.sym} 0 1100 0 0 {name=C1 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 0 1070 0 0 {name=l109 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 1130 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {capa.sym} 120 1100 0 0 {name=C2 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 120 1070 0 0 {name=l111 sig_type=std_logic lab=AB}
C {lab_pin.sym} 120 1130 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1100 0 0 {name=C3 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 240 1070 0 0 {name=l113 sig_type=std_logic lab=S1A}
C {lab_pin.sym} 240 1130 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1100 0 0 {name=C4 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 360 1070 0 0 {name=l115 sig_type=std_logic lab=S1M}
C {lab_pin.sym} 360 1130 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {capa.sym} 480 1100 0 0 {name=C5 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 480 1070 0 0 {name=l117 sig_type=std_logic lab=XA}
C {lab_pin.sym} 480 1130 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1100 0 0 {name=C6 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 600 1070 0 0 {name=l119 sig_type=std_logic lab=XM}
C {lab_pin.sym} 600 1130 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1100 0 0 {name=C7 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 720 1070 0 0 {name=l121 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 720 1130 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {capa.sym} 840 1100 0 0 {name=C8 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 840 1070 0 0 {name=l123 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 840 1130 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {capa.sym} 960 1100 0 0 {name=C9 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 960 1070 0 0 {name=l125 sig_type=std_logic lab=sa3}
C {lab_pin.sym} 960 1130 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1100 0 0 {name=C10 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 1080 1070 0 0 {name=l127 sig_type=std_logic lab=sa4}
C {lab_pin.sym} 1080 1130 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1100 0 0 {name=C11 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 1200 1070 0 0 {name=l129 sig_type=std_logic lab=sa5}
C {lab_pin.sym} 1200 1130 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 1100 0 0 {name=C12 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 1320 1070 0 0 {name=l131 sig_type=std_logic lab=sm1}
C {lab_pin.sym} 1320 1130 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {capa.sym} 1440 1100 0 0 {name=C13 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 1440 1070 0 0 {name=l133 sig_type=std_logic lab=sm2}
C {lab_pin.sym} 1440 1130 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {capa.sym} 1560 1100 0 0 {name=C14 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 1560 1070 0 0 {name=l135 sig_type=std_logic lab=sm3}
C {lab_pin.sym} 1560 1130 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {capa.sym} 1680 1100 0 0 {name=C15 m=1 value="'0.15f*wscale*cspread'"}
C {lab_pin.sym} 1680 1070 0 0 {name=l137 sig_type=std_logic lab=sm4}
C {lab_pin.sym} 1680 1130 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {TSPC divide-by-2/3 cell for a Vaucher chain} -400 -120 0 0 0.2 0.2 {}
T {A+ = AB NIMP (MODO and P), MODO+ = MODI NIMP AB, both inside the flop stages} -400 -95 0 0 0.2 0.2 {}
