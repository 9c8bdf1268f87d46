v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {starved inverter, stages 2 to 5 of the ring} 100 -60 0 0 0.25 0.25 {}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 70 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 100 0 0 {name=p3 lab=IN}
C {opin.sym} -200 130 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VBN}
C {ipin.sym} -200 190 0 0 {name=p6 lab=VBP}
C {asap7/pfet.sym} 100 100 0 0 {name=Nps1 model=pmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: long starve gate for flicker, 1:30 copy of the bias replica} 60 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 360 100 0 0 {name=Nps2 model=pmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: long starve gate for flicker, 1:30 copy of the bias replica} 320 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 620 100 0 0 {name=Npw model=pmos_lvt l=20n nfin=160 spiceprefix=""}
T {160 fins: sets the load so the ring draws about 0.4 mW at 4 GHz; starve only lightly below it} 580 145 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 880 100 0 0 {name=Nnw model=nmos_lvt l=20n nfin=160 spiceprefix=""}
T {160 fins: same as the pfet for balanced edges} 840 145 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1140 100 0 0 {name=Nns2 model=nmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: long starve gate for flicker, 1:30 copy of the bias replica} 1100 145 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 100 0 0 {name=Nns1 model=nmos_lvt l=20n nfin=240 spiceprefix=""}
T {240 fins, two in series: long starve gate for flicker, 1:30 copy of the bias replica} 1360 145 0 0 0.15 0.15 {}
C {capa.sym} 100 360 0 0 {name=C1 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 220 360 0 0 {name=C2 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 340 360 0 0 {name=C3 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 460 360 0 0 {name=C4 m=1 value='0.15f*wscale*cspread'}
C {lab_pin.sym} 120 130 0 0 {name=l1 sig_type=std_logic lab=p1}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 70 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 130 0 0 {name=l5 sig_type=std_logic lab=p2}
C {lab_pin.sym} 340 100 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 70 0 0 {name=l7 sig_type=std_logic lab=p1}
C {lab_pin.sym} 380 100 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 130 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 100 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 70 0 0 {name=l11 sig_type=std_logic lab=p2}
C {lab_pin.sym} 640 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 70 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 100 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 900 130 0 0 {name=l15 sig_type=std_logic lab=n2}
C {lab_pin.sym} 900 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 70 0 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1120 100 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1160 130 0 0 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1160 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 70 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1380 100 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 330 0 0 {name=l25 sig_type=std_logic lab=p1}
C {lab_pin.sym} 100 390 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 330 0 0 {name=l27 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 390 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 330 0 0 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 390 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 330 0 0 {name=l31 sig_type=std_logic lab=n2}
C {lab_pin.sym} 460 390 0 0 {name=l32 sig_type=std_logic lab=VSS}
