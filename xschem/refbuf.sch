v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbuf} -200 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=IN}
C {opin.sym} -300 -80 0 0 {name=p4 lab=REF}
C {opin.sym} -300 -40 0 0 {name=p5 lab=REFCLK}
C {asap7/pfet.sym} 0 -100 0 0 {name=N1 model=pmos_lvt l=20n nfin=3 spiceprefix=""}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -100 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 2 0 {name=l3 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 -130 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {asap7/nfet.sym} 0 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=3 spiceprefix=""}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 100 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 70 2 0 {name=l7 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 130 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {3 fins, sharp INB from the 25 ps input edge} -60 -170 0 0 0.15 0.15 {}
T {3 fins, matched to the p for the same reason} -60 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 -100 0 0 {name=N3 model=pmos_lvt l=20n nfin=7 spiceprefix=""}
C {lab_pin.sym} 280 -100 0 0 {name=l9 sig_type=std_logic lab=INB}
C {lab_pin.sym} 320 -100 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -70 2 0 {name=l11 sig_type=std_logic lab=REF}
C {lab_pin.sym} 320 -130 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {asap7/nfet.sym} 300 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=6 spiceprefix=""}
C {lab_pin.sym} 280 100 0 0 {name=l13 sig_type=std_logic lab=INB}
C {lab_pin.sym} 320 100 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 70 2 0 {name=l15 sig_type=std_logic lab=REF}
C {lab_pin.sym} 320 130 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {7 fins, REF under 15 ps 20-80 at ss} 240 -170 0 0 0.15 0.15 {}
T {6 fins, REF under 15 ps 20-80 at ss} 240 150 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 -100 0 0 {name=N5 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 580 -100 0 0 {name=l17 sig_type=std_logic lab=INB}
C {lab_pin.sym} 620 -100 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -70 2 0 {name=l19 sig_type=std_logic lab=REFCLK}
C {lab_pin.sym} 620 -130 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {asap7/nfet.sym} 600 100 0 0 {name=N6 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 580 100 0 0 {name=l21 sig_type=std_logic lab=INB}
C {lab_pin.sym} 620 100 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 70 2 0 {name=l23 sig_type=std_logic lab=REFCLK}
C {lab_pin.sym} 620 130 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {2 fins, logic load only} 540 -170 0 0 0.15 0.15 {}
T {2 fins, logic load only} 540 150 0 0 0.15 0.15 {}
C {capa.sym} 150 300 0 0 {name=C1 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 150 270 0 0 {name=l25 sig_type=std_logic lab=INB}
C {lab_pin.sym} 150 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
