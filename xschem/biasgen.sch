v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band DAC: I = Iu (4 + code) + (VCTRL - Vgs) / Rf, Iu = Vgs / (4 Rref), copied to VBN and VBP} 100 -60 0 0 0.25 0.25 {}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 70 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 100 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -200 130 0 0 {name=p4 lab=B0}
C {ipin.sym} -200 160 0 0 {name=p5 lab=B1}
C {ipin.sym} -200 190 0 0 {name=p6 lab=B2}
C {ipin.sym} -200 220 0 0 {name=p7 lab=B3}
C {opin.sym} -200 250 0 0 {name=p8 lab=VBN}
C {opin.sym} -200 280 0 0 {name=p9 lab=VBP}
C {asap7/nfet.sym} 100 100 0 0 {name=Nr1 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
T {2 fins: its Vgs across Rref sets the reference, about 3.4 uA at tt} 60 145 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 100 0 0 {name=Nr2 model=nmos_slvt l=20n nfin=2 spiceprefix=""}
T {2 fins slvt: follower onto Rref, low Vgs keeps Npr1 in saturation at 0.665 V} 320 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 620 100 0 0 {name=Npr2 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
T {2 fins: diode of the reference mirror} 580 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 880 100 0 0 {name=Npr1 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
T {2 fins: 1:1 copy into Nr1} 840 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1140 100 0 0 {name=Npc model=pmos_lvt l=20n nfin=2 spiceprefix=""}
T {2 fins: 1:1 copy into the unit diode} 1100 145 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 100 0 0 {name=Nna model=nmos_lvt l=20n nfin=4 spiceprefix=""}
T {4 fins: unit cell is a quarter of the reference} 1360 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 300 0 0 {name=Npu1 model=pmos_rvt l=20n nfin=1 spiceprefix=""}
T {1 fin rvt, three in series: weak start-up pull-up} 60 345 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 360 300 0 0 {name=Npu2 model=pmos_rvt l=20n nfin=1 spiceprefix=""}
T {1 fin rvt, three in series: weak start-up pull-up} 320 345 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 620 300 0 0 {name=Npu3 model=pmos_rvt l=20n nfin=1 spiceprefix=""}
T {1 fin rvt, three in series: weak start-up pull-up} 580 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 880 300 0 0 {name=Nsd model=nmos_lvt l=20n nfin=2 spiceprefix=""}
T {2 fins: turns the start-up off once the reference runs} 840 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1140 300 0 0 {name=Nst model=nmos_rvt l=20n nfin=1 spiceprefix=""}
T {1 fin rvt: start-up kick, off in operation} 1100 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 300 0 0 {name=Nk0s model=nmos_lvt l=20n nfin=4 spiceprefix=""}
T {4 fins: always-on copy of the bit switch} 1360 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 500 0 0 {name=Nk0 model=nmos_lvt l=20n nfin=4 spiceprefix=""}
T {4 units: offset, band 0 below 2.9 GHz at ff} 60 545 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 500 0 0 {name=Nb0s model=nmos_lvt l=20n nfin=1 spiceprefix=""}
T {1 fin: bit switch, scaled with its source} 320 545 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 620 500 0 0 {name=Nb0 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
T {1 unit: binary weight of B0} 580 545 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 880 500 0 0 {name=Nb1s model=nmos_lvt l=20n nfin=2 spiceprefix=""}
T {2 fins: bit switch, scaled with its source} 840 545 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1140 500 0 0 {name=Nb1 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
T {2 units: binary weight of B1} 1100 545 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1400 500 0 0 {name=Nb2s model=nmos_lvt l=20n nfin=4 spiceprefix=""}
T {4 fins: bit switch, scaled with its source} 1360 545 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 700 0 0 {name=Nb2 model=nmos_lvt l=20n nfin=4 spiceprefix=""}
T {4 units: binary weight of B2} 60 745 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 700 0 0 {name=Nb3s model=nmos_lvt l=20n nfin=8 spiceprefix=""}
T {8 fins: bit switch, scaled with its source} 320 745 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 620 700 0 0 {name=Nb3 model=nmos_lvt l=20n nfin=8 spiceprefix=""}
T {8 units: binary weight of B3} 580 745 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 880 700 0 0 {name=Ngm model=nmos_slvt l=20n nfin=4 spiceprefix=""}
T {4 fins slvt: conducts over all of VCTRL = 0.2 to 0.5 V, so Rf sets the gain} 840 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1140 700 0 0 {name=Npd model=pmos_lvt l=20n nfin=16 spiceprefix=""}
T {16 fins: low drop, leaves Ngm and the DAC drain room} 1100 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 700 0 0 {name=Npm model=pmos_lvt l=20n nfin=16 spiceprefix=""}
T {16 fins: 1:1 copy of the sum into the VBN diode} 1360 745 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 900 0 0 {name=Nnd2 model=nmos_lvt l=20n nfin=8 spiceprefix=""}
T {8 fins, two in series: 1:30 replica of the ring's nfet starve} 60 945 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 900 0 0 {name=Nnd1 model=nmos_lvt l=20n nfin=8 spiceprefix=""}
T {8 fins, two in series: 1:30 replica of the ring's nfet starve} 320 945 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 620 900 0 0 {name=Nnm2 model=nmos_lvt l=20n nfin=8 spiceprefix=""}
T {8 fins, two in series: same current into the VBP diode} 580 945 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 880 900 0 0 {name=Nnm1 model=nmos_lvt l=20n nfin=8 spiceprefix=""}
T {8 fins, two in series: same current into the VBP diode} 840 945 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1140 900 0 0 {name=Npd2 model=pmos_lvt l=20n nfin=8 spiceprefix=""}
T {8 fins, two in series: 1:30 replica of the ring's pfet starve} 1100 945 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 900 0 0 {name=Npd1 model=pmos_lvt l=20n nfin=8 spiceprefix=""}
T {8 fins, two in series: 1:30 replica of the ring's pfet starve} 1360 945 0 0 0.15 0.15 {}
C {capa.sym} 100 1160 0 0 {name=C1 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 220 1160 0 0 {name=C2 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 340 1160 0 0 {name=C3 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 460 1160 0 0 {name=C4 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 580 1160 0 0 {name=C5 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 700 1160 0 0 {name=C6 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 820 1160 0 0 {name=C7 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 940 1160 0 0 {name=C8 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1060 1160 0 0 {name=C9 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1180 1160 0 0 {name=C10 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1300 1160 0 0 {name=C11 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1420 1160 0 0 {name=C12 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1540 1160 0 0 {name=C13 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1660 1160 0 0 {name=C14 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1780 1160 0 0 {name=C15 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1900 1160 0 0 {name=C16 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 2020 1160 0 0 {name=C17 m=1 value='0.15f*wscale*cspread'}
C {lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=ry}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=rx}
C {lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 70 0 0 {name=l5 sig_type=std_logic lab=rz}
C {lab_pin.sym} 340 100 0 0 {name=l6 sig_type=std_logic lab=ry}
C {lab_pin.sym} 380 130 0 0 {name=l7 sig_type=std_logic lab=rx}
C {lab_pin.sym} 380 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 130 0 0 {name=l9 sig_type=std_logic lab=rz}
C {lab_pin.sym} 600 100 0 0 {name=l10 sig_type=std_logic lab=rz}
C {lab_pin.sym} 640 70 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 130 0 0 {name=l13 sig_type=std_logic lab=ry}
C {lab_pin.sym} 860 100 0 0 {name=l14 sig_type=std_logic lab=rz}
C {lab_pin.sym} 900 70 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 130 0 0 {name=l17 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1120 100 0 0 {name=l18 sig_type=std_logic lab=rz}
C {lab_pin.sym} 1160 70 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 70 0 0 {name=l21 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1380 100 0 0 {name=l22 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1420 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 330 0 0 {name=l25 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 300 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 270 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 330 0 0 {name=l29 sig_type=std_logic lab=s2}
C {lab_pin.sym} 340 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 270 0 0 {name=l31 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 300 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 330 0 0 {name=l33 sig_type=std_logic lab=su}
C {lab_pin.sym} 600 300 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 270 0 0 {name=l35 sig_type=std_logic lab=s2}
C {lab_pin.sym} 640 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 270 0 0 {name=l37 sig_type=std_logic lab=su}
C {lab_pin.sym} 860 300 0 0 {name=l38 sig_type=std_logic lab=ry}
C {lab_pin.sym} 900 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 270 0 0 {name=l41 sig_type=std_logic lab=rz}
C {lab_pin.sym} 1120 300 0 0 {name=l42 sig_type=std_logic lab=su}
C {lab_pin.sym} 1160 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 270 0 0 {name=l45 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1380 300 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 330 0 0 {name=l47 sig_type=std_logic lab=k0}
C {lab_pin.sym} 1420 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 470 0 0 {name=l49 sig_type=std_logic lab=k0}
C {lab_pin.sym} 80 500 0 0 {name=l50 sig_type=std_logic lab=NA}
C {lab_pin.sym} 120 530 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 470 0 0 {name=l53 sig_type=std_logic lab=PD}
C {lab_pin.sym} 340 500 0 0 {name=l54 sig_type=std_logic lab=B0}
C {lab_pin.sym} 380 530 0 0 {name=l55 sig_type=std_logic lab=d0}
C {lab_pin.sym} 380 500 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 470 0 0 {name=l57 sig_type=std_logic lab=d0}
C {lab_pin.sym} 600 500 0 0 {name=l58 sig_type=std_logic lab=NA}
C {lab_pin.sym} 640 530 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 500 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 470 0 0 {name=l61 sig_type=std_logic lab=PD}
C {lab_pin.sym} 860 500 0 0 {name=l62 sig_type=std_logic lab=B1}
C {lab_pin.sym} 900 530 0 0 {name=l63 sig_type=std_logic lab=d1}
C {lab_pin.sym} 900 500 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 470 0 0 {name=l65 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 500 0 0 {name=l66 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1160 530 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 470 0 0 {name=l69 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1380 500 0 0 {name=l70 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1420 530 0 0 {name=l71 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 670 0 0 {name=l73 sig_type=std_logic lab=d2}
C {lab_pin.sym} 80 700 0 0 {name=l74 sig_type=std_logic lab=NA}
C {lab_pin.sym} 120 730 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 700 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 670 0 0 {name=l77 sig_type=std_logic lab=PD}
C {lab_pin.sym} 340 700 0 0 {name=l78 sig_type=std_logic lab=B3}
C {lab_pin.sym} 380 730 0 0 {name=l79 sig_type=std_logic lab=d3}
C {lab_pin.sym} 380 700 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 670 0 0 {name=l81 sig_type=std_logic lab=d3}
C {lab_pin.sym} 600 700 0 0 {name=l82 sig_type=std_logic lab=NA}
C {lab_pin.sym} 640 730 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 700 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 670 0 0 {name=l85 sig_type=std_logic lab=PD}
C {lab_pin.sym} 860 700 0 0 {name=l86 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 900 730 0 0 {name=l87 sig_type=std_logic lab=sf}
C {lab_pin.sym} 900 700 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 730 0 0 {name=l89 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1120 700 0 0 {name=l90 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1160 670 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 700 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 730 0 0 {name=l93 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1380 700 0 0 {name=l94 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 670 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 700 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 870 0 0 {name=l97 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 80 900 0 0 {name=l98 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 930 0 0 {name=l99 sig_type=std_logic lab=e1}
C {lab_pin.sym} 120 900 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 870 0 0 {name=l101 sig_type=std_logic lab=e1}
C {lab_pin.sym} 340 900 0 0 {name=l102 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 930 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 900 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 870 0 0 {name=l105 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 600 900 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 930 0 0 {name=l107 sig_type=std_logic lab=f1}
C {lab_pin.sym} 640 900 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 870 0 0 {name=l109 sig_type=std_logic lab=f1}
C {lab_pin.sym} 860 900 0 0 {name=l110 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 900 930 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 900 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 930 0 0 {name=l113 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 900 0 0 {name=l114 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1160 870 0 0 {name=l115 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1160 900 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 930 0 0 {name=l117 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1380 900 0 0 {name=l118 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 870 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 900 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1130 0 0 {name=l121 sig_type=std_logic lab=rx}
C {lab_pin.sym} 100 1190 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1130 0 0 {name=l123 sig_type=std_logic lab=ry}
C {lab_pin.sym} 220 1190 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1130 0 0 {name=l125 sig_type=std_logic lab=rz}
C {lab_pin.sym} 340 1190 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1130 0 0 {name=l127 sig_type=std_logic lab=NA}
C {lab_pin.sym} 460 1190 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1130 0 0 {name=l129 sig_type=std_logic lab=s1}
C {lab_pin.sym} 580 1190 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 1130 0 0 {name=l131 sig_type=std_logic lab=s2}
C {lab_pin.sym} 700 1190 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1130 0 0 {name=l133 sig_type=std_logic lab=su}
C {lab_pin.sym} 820 1190 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1130 0 0 {name=l135 sig_type=std_logic lab=PD}
C {lab_pin.sym} 940 1190 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1130 0 0 {name=l137 sig_type=std_logic lab=k0}
C {lab_pin.sym} 1060 1190 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1130 0 0 {name=l139 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1180 1190 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 1130 0 0 {name=l141 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1300 1190 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1130 0 0 {name=l143 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 1190 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1130 0 0 {name=l145 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1540 1190 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 1130 0 0 {name=l147 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1660 1190 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1130 0 0 {name=l149 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1780 1190 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1130 0 0 {name=l151 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1900 1190 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1130 0 0 {name=l153 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2020 1190 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {res.sym} 100 -300 0 0 {name=Rref value='79k*rspread' m=1}
T {79 k: Vgs / R reference, tracks process far less than a device current} 130 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 -330 0 0 {name=l155 sig_type=std_logic lab=rx}
C {lab_pin.sym} 100 -270 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {res.sym} 400 -300 0 0 {name=Rf value='100k*rspread' m=1}
T {100 k: fine range of about 2.5 units, Kvco below 4 GHz/V} 430 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -330 0 0 {name=l157 sig_type=std_logic lab=sf}
C {lab_pin.sym} 400 -270 0 0 {name=l158 sig_type=std_logic lab=VSS}
