v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference buffer: sharp REFCLK, REF from two starved ring-stage replicas} 100 -60 0 0 0.25 0.25 {}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 70 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 100 0 0 {name=p3 lab=IN}
C {ipin.sym} -200 130 0 0 {name=p4 lab=VBN}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VBP}
C {opin.sym} -200 190 0 0 {name=p6 lab=REF}
C {opin.sym} -200 220 0 0 {name=p7 lab=REFCLK}
C {asap7/pfet.sym} 100 100 0 0 {name=N1 model=pmos_lvt l=20n nfin=3 spiceprefix=""}
T {3 fins: small charge on the 50 ohm input} 60 145 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=3 spiceprefix=""}
T {3 fins: matched to the p} 320 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 620 100 0 0 {name=N3 model=pmos_lvt l=20n nfin=12 spiceprefix=""}
T {12 fins: drives the replica's 320 gate fins} 580 145 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 880 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=12 spiceprefix=""}
T {12 fins: matched to the p} 840 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1140 100 0 0 {name=N5 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
T {2 fins: sharp REFCLK, logic load only} 1100 145 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 100 0 0 {name=N6 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
T {2 fins: logic load only} 1360 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 300 0 0 {name=Nps1 model=pmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: the ring stage's starve, from the same VBN and VBP} 60 345 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 360 300 0 0 {name=Nps2 model=pmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: the ring stage's starve, from the same VBN and VBP} 320 345 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 620 300 0 0 {name=Npw model=pmos_lvt l=20n nfin=160 spiceprefix=""}
T {160 fins: first replica stage shapes a ring edge for the second} 580 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 880 300 0 0 {name=Nnw model=nmos_lvt l=20n nfin=160 spiceprefix=""}
T {160 fins: the ring stage's data devices} 840 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1140 300 0 0 {name=Nns2 model=nmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: the ring stage's starve, from the same VBN and VBP} 1100 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 300 0 0 {name=Nns1 model=nmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: the ring stage's starve, from the same VBN and VBP} 1360 345 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 500 0 0 {name=Nps3 model=pmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: the ring stage's starve, from the same VBN and VBP} 60 545 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 360 500 0 0 {name=Nps4 model=pmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: the ring stage's starve, from the same VBN and VBP} 320 545 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 620 500 0 0 {name=Npo model=pmos_lvt l=20n nfin=160 spiceprefix=""}
T {160 fins: REF from a ring stage, so its edge follows FB's} 580 545 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 880 500 0 0 {name=Nno model=nmos_lvt l=20n nfin=160 spiceprefix=""}
T {160 fins: the ring stage's data devices} 840 545 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1140 500 0 0 {name=Nns4 model=nmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: the ring stage's starve, from the same VBN and VBP} 1100 545 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 500 0 0 {name=Nns3 model=nmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: the ring stage's starve, from the same VBN and VBP} 1360 545 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 700 0 0 {name=Npd model=pmos_lvt l=20n nfin=6 spiceprefix=""}
T {6 fins: dummy of the output buffer's input, which FB drives} 60 745 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 700 0 0 {name=Nnd model=nmos_lvt l=20n nfin=6 spiceprefix=""}
T {6 fins: as the p} 320 745 0 0 0.15 0.15 {}
C {capa.sym} 100 1060 0 0 {name=C1 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 220 1060 0 0 {name=C2 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 340 1060 0 0 {name=C3 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 460 1060 0 0 {name=C4 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 580 1060 0 0 {name=C5 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 700 1060 0 0 {name=C6 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 820 1060 0 0 {name=C7 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 940 1060 0 0 {name=C8 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1060 1060 0 0 {name=C9 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1180 1060 0 0 {name=C10 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1300 1060 0 0 {name=C11 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1420 1060 0 0 {name=C12 m=1 value='0.15f*wscale*cspread'}
C {lab_pin.sym} 120 130 0 0 {name=l1 sig_type=std_logic lab=INB}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 70 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 70 0 0 {name=l5 sig_type=std_logic lab=INB}
C {lab_pin.sym} 340 100 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 380 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 130 0 0 {name=l9 sig_type=std_logic lab=INX}
C {lab_pin.sym} 600 100 0 0 {name=l10 sig_type=std_logic lab=INB}
C {lab_pin.sym} 640 70 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 70 0 0 {name=l13 sig_type=std_logic lab=INX}
C {lab_pin.sym} 860 100 0 0 {name=l14 sig_type=std_logic lab=INB}
C {lab_pin.sym} 900 130 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 130 0 0 {name=l17 sig_type=std_logic lab=REFCLK}
C {lab_pin.sym} 1120 100 0 0 {name=l18 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1160 70 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 70 0 0 {name=l21 sig_type=std_logic lab=REFCLK}
C {lab_pin.sym} 1380 100 0 0 {name=l22 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1420 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 330 0 0 {name=l25 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 80 300 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 270 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 330 0 0 {name=l29 sig_type=std_logic lab=ap2}
C {lab_pin.sym} 340 300 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 270 0 0 {name=l31 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 380 300 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 330 0 0 {name=l33 sig_type=std_logic lab=RB}
C {lab_pin.sym} 600 300 0 0 {name=l34 sig_type=std_logic lab=INX}
C {lab_pin.sym} 640 270 0 0 {name=l35 sig_type=std_logic lab=ap2}
C {lab_pin.sym} 640 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 270 0 0 {name=l37 sig_type=std_logic lab=RB}
C {lab_pin.sym} 860 300 0 0 {name=l38 sig_type=std_logic lab=INX}
C {lab_pin.sym} 900 330 0 0 {name=l39 sig_type=std_logic lab=an2}
C {lab_pin.sym} 900 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 270 0 0 {name=l41 sig_type=std_logic lab=an2}
C {lab_pin.sym} 1120 300 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1160 330 0 0 {name=l43 sig_type=std_logic lab=an1}
C {lab_pin.sym} 1160 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 270 0 0 {name=l45 sig_type=std_logic lab=an1}
C {lab_pin.sym} 1380 300 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 530 0 0 {name=l49 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 80 500 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 470 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 500 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 530 0 0 {name=l53 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 340 500 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 470 0 0 {name=l55 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 380 500 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 530 0 0 {name=l57 sig_type=std_logic lab=REF}
C {lab_pin.sym} 600 500 0 0 {name=l58 sig_type=std_logic lab=RB}
C {lab_pin.sym} 640 470 0 0 {name=l59 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 640 500 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 470 0 0 {name=l61 sig_type=std_logic lab=REF}
C {lab_pin.sym} 860 500 0 0 {name=l62 sig_type=std_logic lab=RB}
C {lab_pin.sym} 900 530 0 0 {name=l63 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 900 500 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 470 0 0 {name=l65 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 1120 500 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1160 530 0 0 {name=l67 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 1160 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 470 0 0 {name=l69 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 1380 500 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 530 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 730 0 0 {name=l73 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 80 700 0 0 {name=l74 sig_type=std_logic lab=REF}
C {lab_pin.sym} 120 670 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 700 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 670 0 0 {name=l77 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 340 700 0 0 {name=l78 sig_type=std_logic lab=REF}
C {lab_pin.sym} 380 730 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 700 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1030 0 0 {name=l81 sig_type=std_logic lab=INB}
C {lab_pin.sym} 100 1090 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1030 0 0 {name=l83 sig_type=std_logic lab=INX}
C {lab_pin.sym} 220 1090 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1030 0 0 {name=l85 sig_type=std_logic lab=RB}
C {lab_pin.sym} 340 1090 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1030 0 0 {name=l87 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 460 1090 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1030 0 0 {name=l89 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 580 1090 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 1030 0 0 {name=l91 sig_type=std_logic lab=ap2}
C {lab_pin.sym} 700 1090 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1030 0 0 {name=l93 sig_type=std_logic lab=an1}
C {lab_pin.sym} 820 1090 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1030 0 0 {name=l95 sig_type=std_logic lab=an2}
C {lab_pin.sym} 940 1090 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1030 0 0 {name=l97 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 1060 1090 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1030 0 0 {name=l99 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 1180 1090 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 1030 0 0 {name=l101 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 1300 1090 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1030 0 0 {name=l103 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 1420 1090 0 0 {name=l104 sig_type=std_logic lab=VSS}
