v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverting injection mux, OUT = NOT(SEL ? REF : FB), stage 1 of the ring} 100 -60 0 0 0.25 0.25 {}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 70 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 100 0 0 {name=p3 lab=FB}
C {ipin.sym} -200 130 0 0 {name=p4 lab=REF}
C {ipin.sym} -200 160 0 0 {name=p5 lab=SEL}
C {ipin.sym} -200 190 0 0 {name=p6 lab=SELB}
C {ipin.sym} -200 220 0 0 {name=p7 lab=VBN}
C {ipin.sym} -200 250 0 0 {name=p8 lab=VBP}
C {opin.sym} -200 280 0 0 {name=p9 lab=OUT}
C {asap7/pfet.sym} 100 100 0 0 {name=Npa1 model=pmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: same starve as the inverter stages, own stack per branch} 60 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 360 100 0 0 {name=Npa2 model=pmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: same starve as the inverter stages, own stack per branch} 320 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 620 100 0 0 {name=Npfb model=pmos_lvt l=20n nfin=120 spiceprefix=""}
T {120 fins: data, unchanged so the ring's load on FB and its tuning stay as fitted} 580 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 880 100 0 0 {name=Npsa model=pmos_lvt l=20n nfin=16 spiceprefix=""}
T {16 fins: pass gate half; the idle inverter keeps driving its own node, so no stored charge reaches OUT} 840 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1140 100 0 0 {name=Npb1 model=pmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: same starve as the inverter stages, own stack per branch} 1100 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 100 0 0 {name=Npb2 model=pmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: same starve as the inverter stages, own stack per branch} 1360 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1660 100 0 0 {name=Npref model=pmos_lvt l=20n nfin=126 spiceprefix=""}
T {126 fins: data, 6 more than FB's to even REF to OUT with FB to OUT (equal devices passed REF 0.4 to 0.9 ps sooner)} 1620 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1920 100 0 0 {name=Npsb model=pmos_lvt l=20n nfin=16 spiceprefix=""}
T {16 fins: pass gate half; the idle inverter keeps driving its own node, so no stored charge reaches OUT} 1880 145 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 300 0 0 {name=Nnsa model=nmos_lvt l=20n nfin=16 spiceprefix=""}
T {16 fins: pass gate half; the idle inverter keeps driving its own node, so no stored charge reaches OUT} 60 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 300 0 0 {name=Nnfb model=nmos_lvt l=20n nfin=120 spiceprefix=""}
T {120 fins: data, unchanged so the ring's load on FB and its tuning stay as fitted} 320 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 620 300 0 0 {name=Nna2 model=nmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: same starve as the inverter stages, own stack per branch} 580 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 880 300 0 0 {name=Nna1 model=nmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: same starve as the inverter stages, own stack per branch} 840 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1140 300 0 0 {name=Nnsb model=nmos_lvt l=20n nfin=16 spiceprefix=""}
T {16 fins: pass gate half; the idle inverter keeps driving its own node, so no stored charge reaches OUT} 1100 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 300 0 0 {name=Nnref model=nmos_lvt l=20n nfin=126 spiceprefix=""}
T {126 fins: data, 6 more than FB's to even REF to OUT with FB to OUT (equal devices passed REF 0.4 to 0.9 ps sooner)} 1360 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1660 300 0 0 {name=Nnb2 model=nmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: same starve as the inverter stages, own stack per branch} 1620 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1920 300 0 0 {name=Nnb1 model=nmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: same starve as the inverter stages, own stack per branch} 1880 345 0 0 0.15 0.15 {}
C {capa.sym} 100 560 0 0 {name=C1 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 220 560 0 0 {name=C2 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 340 560 0 0 {name=C3 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 460 560 0 0 {name=C4 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 580 560 0 0 {name=C5 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 700 560 0 0 {name=C6 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 820 560 0 0 {name=C7 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 940 560 0 0 {name=C8 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1060 560 0 0 {name=C9 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1180 560 0 0 {name=C10 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1300 560 0 0 {name=C11 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1420 560 0 0 {name=C12 m=1 value='0.15f*wscale*cspread'}
C {lab_pin.sym} 120 130 0 0 {name=l1 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 70 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 130 0 0 {name=l5 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 340 100 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 70 0 0 {name=l7 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 380 100 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 130 0 0 {name=l9 sig_type=std_logic lab=fbinv}
C {lab_pin.sym} 600 100 0 0 {name=l10 sig_type=std_logic lab=FB}
C {lab_pin.sym} 640 70 0 0 {name=l11 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 640 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 130 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 100 0 0 {name=l14 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 900 70 0 0 {name=l15 sig_type=std_logic lab=fbinv}
C {lab_pin.sym} 900 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 130 0 0 {name=l17 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 1120 100 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1160 70 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 130 0 0 {name=l21 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 1380 100 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 70 0 0 {name=l23 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 1420 100 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 130 0 0 {name=l25 sig_type=std_logic lab=refinv}
C {lab_pin.sym} 1640 100 0 0 {name=l26 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1680 70 0 0 {name=l27 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 1680 100 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 130 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1900 100 0 0 {name=l30 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 1940 70 0 0 {name=l31 sig_type=std_logic lab=refinv}
C {lab_pin.sym} 1940 100 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 270 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 300 0 0 {name=l34 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 120 330 0 0 {name=l35 sig_type=std_logic lab=fbinv}
C {lab_pin.sym} 120 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 270 0 0 {name=l37 sig_type=std_logic lab=fbinv}
C {lab_pin.sym} 340 300 0 0 {name=l38 sig_type=std_logic lab=FB}
C {lab_pin.sym} 380 330 0 0 {name=l39 sig_type=std_logic lab=na2}
C {lab_pin.sym} 380 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 270 0 0 {name=l41 sig_type=std_logic lab=na2}
C {lab_pin.sym} 600 300 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 330 0 0 {name=l43 sig_type=std_logic lab=na1}
C {lab_pin.sym} 640 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 270 0 0 {name=l45 sig_type=std_logic lab=na1}
C {lab_pin.sym} 860 300 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 900 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 270 0 0 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1120 300 0 0 {name=l50 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1160 330 0 0 {name=l51 sig_type=std_logic lab=refinv}
C {lab_pin.sym} 1160 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 270 0 0 {name=l53 sig_type=std_logic lab=refinv}
C {lab_pin.sym} 1380 300 0 0 {name=l54 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1420 330 0 0 {name=l55 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1420 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 270 0 0 {name=l57 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1640 300 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1680 330 0 0 {name=l59 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1680 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 270 0 0 {name=l61 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1900 300 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1940 330 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 300 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 530 0 0 {name=l65 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 100 590 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 530 0 0 {name=l67 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 220 590 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 530 0 0 {name=l69 sig_type=std_logic lab=fbinv}
C {lab_pin.sym} 340 590 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 530 0 0 {name=l71 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 460 590 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 530 0 0 {name=l73 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 580 590 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 530 0 0 {name=l75 sig_type=std_logic lab=refinv}
C {lab_pin.sym} 700 590 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 530 0 0 {name=l77 sig_type=std_logic lab=na1}
C {lab_pin.sym} 820 590 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 530 0 0 {name=l79 sig_type=std_logic lab=na2}
C {lab_pin.sym} 940 590 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 530 0 0 {name=l81 sig_type=std_logic lab=fbinv}
C {lab_pin.sym} 1060 590 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 530 0 0 {name=l83 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1180 590 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 530 0 0 {name=l85 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1300 590 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 530 0 0 {name=l87 sig_type=std_logic lab=refinv}
C {lab_pin.sym} 1420 590 0 0 {name=l88 sig_type=std_logic lab=VSS}
