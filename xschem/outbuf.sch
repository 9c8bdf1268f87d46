v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf} -200 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=IN}
C {opin.sym} -300 -80 0 0 {name=p4 lab=OUT}
C {asap7/pfet.sym} 0 -100 0 0 {name=N1 model=pmos_lvt l=20n nfin=6 spiceprefix=""}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -100 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 2 0 {name=l3 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 -130 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {asap7/nfet.sym} 0 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=6 spiceprefix=""}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 100 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 70 2 0 {name=l7 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 130 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {6 fins, trip-point mismatch inside the duty budget} -60 -170 0 0 0.15 0.15 {}
T {6 fins, adds 3 % to the load on FB} -60 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 -100 0 0 {name=N3 model=pmos_lvt l=20n nfin=16 spiceprefix=""}
C {lab_pin.sym} 280 -100 0 0 {name=l9 sig_type=std_logic lab=S1}
C {lab_pin.sym} 320 -100 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -70 2 0 {name=l11 sig_type=std_logic lab=S2}
C {lab_pin.sym} 320 -130 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {asap7/nfet.sym} 300 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=20 spiceprefix=""}
C {lab_pin.sym} 280 100 0 0 {name=l13 sig_type=std_logic lab=S1}
C {lab_pin.sym} 320 100 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 70 2 0 {name=l15 sig_type=std_logic lab=S2}
C {lab_pin.sym} 320 130 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {16 fins, weaker than the n on purpose} 240 -170 0 0 0.15 0.15 {}
T {20 fins, cancels the input stage's skew at tt} 240 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 -100 0 0 {name=N5 model=pmos_lvt l=20n nfin=32 spiceprefix=""}
C {lab_pin.sym} 580 -100 0 0 {name=l17 sig_type=std_logic lab=S2}
C {lab_pin.sym} 620 -100 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -70 2 0 {name=l19 sig_type=std_logic lab=S3}
C {lab_pin.sym} 620 -130 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {asap7/nfet.sym} 600 100 0 0 {name=N6 model=nmos_lvt l=20n nfin=30 spiceprefix=""}
C {lab_pin.sym} 580 100 0 0 {name=l21 sig_type=std_logic lab=S2}
C {lab_pin.sym} 620 100 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 70 2 0 {name=l23 sig_type=std_logic lab=S3}
C {lab_pin.sym} 620 130 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {32 fins, taper about 4} 540 -170 0 0 0.15 0.15 {}
T {30 fins, taper about 4} 540 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 -100 0 0 {name=N7 model=pmos_lvt l=20n nfin=130 spiceprefix=""}
C {lab_pin.sym} 880 -100 0 0 {name=l25 sig_type=std_logic lab=S3}
C {lab_pin.sym} 920 -100 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -70 2 0 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 920 -130 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {asap7/nfet.sym} 900 100 0 0 {name=N8 model=nmos_lvt l=20n nfin=116 spiceprefix=""}
C {lab_pin.sym} 880 100 0 0 {name=l29 sig_type=std_logic lab=S3}
C {lab_pin.sym} 920 100 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 70 2 0 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 920 130 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {130 fins, rise edge near fall into 100 fF} 840 -170 0 0 0.15 0.15 {}
T {116 fins, about 12 ps edges into 100 fF at tt} 840 150 0 0 0.15 0.15 {}
C {capa.sym} 150 300 0 0 {name=C1 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 150 270 0 0 {name=l33 sig_type=std_logic lab=S1}
C {lab_pin.sym} 150 330 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {capa.sym} 450 300 0 0 {name=C2 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 270 0 0 {name=l35 sig_type=std_logic lab=S2}
C {lab_pin.sym} 450 330 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {capa.sym} 750 300 0 0 {name=C3 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 750 270 0 0 {name=l37 sig_type=std_logic lab=S3}
C {lab_pin.sym} 750 330 0 0 {name=l38 sig_type=std_logic lab=VSS}
