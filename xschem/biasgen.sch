v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band DAC: I = Iu (5 + code) + (VCTRL - Vgs) / Rf, Iu from Vgs / Rref through degenerated pmos cells, summed into the VBN diode and copied to VBP} 100 -60 0 0 0.25 0.25 {}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 70 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 100 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -200 130 0 0 {name=p4 lab=B0}
C {ipin.sym} -200 160 0 0 {name=p5 lab=B1}
C {ipin.sym} -200 190 0 0 {name=p6 lab=B2}
C {ipin.sym} -200 220 0 0 {name=p7 lab=B3}
C {opin.sym} -200 250 0 0 {name=p8 lab=VBN}
C {opin.sym} -200 280 0 0 {name=p9 lab=VBP}
C {asap7/nfet.sym} 100 100 0 0 {name=Nr1 model=nmos_lvt l=20n nfin=8 spiceprefix=""}
T {8 fins at 1.7 uA a fin: its Vgs across Rref sets the reference, 13.6 uA at tt} 60 145 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 100 0 0 {name=Nr2 model=nmos_slvt l=20n nfin=8 spiceprefix=""}
T {8 fins slvt: follower onto Rref, low Vgs keeps Npr1 in saturation at 0.665 V} 320 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 620 100 0 0 {name=Npr2 model=pmos_lvt l=20n nfin=32 spiceprefix=""}
T {32 fins over Rsa: diode of the reference mirror and gate of every DAC cell} 580 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 880 100 0 0 {name=Npr1 model=pmos_lvt l=20n nfin=32 spiceprefix=""}
T {32 fins over Rsb: 1:1 copy into Nr1, degenerated like Npr2} 840 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1140 100 0 0 {name=Npu1 model=pmos_rvt l=20n nfin=1 spiceprefix=""}
T {1 fin rvt, three in series: weak start-up pull-up} 1100 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 100 0 0 {name=Npu2 model=pmos_rvt l=20n nfin=1 spiceprefix=""}
T {1 fin rvt, three in series: weak start-up pull-up} 1360 145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 300 0 0 {name=Npu3 model=pmos_rvt l=20n nfin=1 spiceprefix=""}
T {1 fin rvt, three in series: weak start-up pull-up} 60 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 300 0 0 {name=Nsd model=nmos_lvt l=20n nfin=2 spiceprefix=""}
T {2 fins: turns the start-up off once the reference runs} 320 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 620 300 0 0 {name=Nst model=nmos_rvt l=20n nfin=1 spiceprefix=""}
T {1 fin rvt: start-up kick, off in operation} 580 345 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 880 300 0 0 {name=Nib0p model=pmos_lvt l=20n nfin=1 spiceprefix=""}
T {1 fin: B0 inverted for the pmos switch} 840 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1140 300 0 0 {name=Nib0n model=nmos_lvt l=20n nfin=1 spiceprefix=""}
T {1 fin: B0 inverted for the pmos switch} 1100 345 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 300 0 0 {name=Nib1p model=pmos_lvt l=20n nfin=1 spiceprefix=""}
T {1 fin: B1 inverted for the pmos switch} 1360 345 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 500 0 0 {name=Nib1n model=nmos_lvt l=20n nfin=1 spiceprefix=""}
T {1 fin: B1 inverted for the pmos switch} 60 545 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 360 500 0 0 {name=Nib2p model=pmos_lvt l=20n nfin=1 spiceprefix=""}
T {1 fin: B2 inverted for the pmos switch} 320 545 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 620 500 0 0 {name=Nib2n model=nmos_lvt l=20n nfin=1 spiceprefix=""}
T {1 fin: B2 inverted for the pmos switch} 580 545 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 880 500 0 0 {name=Nib3p model=pmos_lvt l=20n nfin=1 spiceprefix=""}
T {1 fin: B3 inverted for the pmos switch} 840 545 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1140 500 0 0 {name=Nib3n model=nmos_lvt l=20n nfin=1 spiceprefix=""}
T {1 fin: B3 inverted for the pmos switch} 1100 545 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 500 0 0 {name=Nk0 model=pmos_lvt l=20n nfin=40 spiceprefix=""}
T {5 units of 8 fins: offset, band 0 below 2.9 GHz at ff} 1360 545 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 700 0 0 {name=Nk0s model=pmos_lvt l=20n nfin=20 spiceprefix=""}
T {20 fins: always-on copy of the bit switch} 60 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 360 700 0 0 {name=Nc0 model=pmos_lvt l=20n nfin=8 spiceprefix=""}
T {1 unit of 8 fins: binary weight of B0, 3.4 uA at tt} 320 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 620 700 0 0 {name=Nc0s model=pmos_lvt l=20n nfin=4 spiceprefix=""}
T {4 fins: bit switch, half the cell} 580 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 880 700 0 0 {name=Nc1 model=pmos_lvt l=20n nfin=16 spiceprefix=""}
T {2 units: binary weight of B1} 840 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1140 700 0 0 {name=Nc1s model=pmos_lvt l=20n nfin=8 spiceprefix=""}
T {8 fins: bit switch, half the cell} 1100 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 700 0 0 {name=Nc2 model=pmos_lvt l=20n nfin=32 spiceprefix=""}
T {4 units: binary weight of B2} 1360 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 100 900 0 0 {name=Nc2s model=pmos_lvt l=20n nfin=16 spiceprefix=""}
T {16 fins: bit switch, half the cell} 60 945 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 360 900 0 0 {name=Nc3 model=pmos_lvt l=20n nfin=64 spiceprefix=""}
T {8 units: binary weight of B3} 320 945 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 620 900 0 0 {name=Nc3s model=pmos_lvt l=20n nfin=32 spiceprefix=""}
T {32 fins: bit switch, half the cell} 580 945 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 880 900 0 0 {name=Ngm model=nmos_slvt l=20n nfin=16 spiceprefix=""}
T {16 fins slvt: conducts over all of VCTRL = 0.2 to 0.5 V, so Rf sets the gain} 840 945 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1140 900 0 0 {name=Npg model=pmos_lvt l=20n nfin=32 spiceprefix=""}
T {32 fins: low drop leaves Ngm room at VCTRL = 0.5 V} 1100 945 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 900 0 0 {name=Npgc model=pmos_lvt l=20n nfin=32 spiceprefix=""}
T {32 fins: 1:1 copy of the fine current into the VBN diode} 1360 945 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 100 1100 0 0 {name=Nnd2 model=nmos_lvt l=20n nfin=32 spiceprefix=""}
T {32 fins, two in series: 1:7.5 replica of the ring's nfet starve} 60 1145 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 360 1100 0 0 {name=Nnd1 model=nmos_lvt l=20n nfin=32 spiceprefix=""}
T {32 fins, two in series: 1:7.5 replica of the ring's nfet starve} 320 1145 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 620 1100 0 0 {name=Nnm2 model=nmos_lvt l=20n nfin=32 spiceprefix=""}
T {32 fins, two in series: same current into the VBP diode} 580 1145 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 880 1100 0 0 {name=Nnm1 model=nmos_lvt l=20n nfin=32 spiceprefix=""}
T {32 fins, two in series: same current into the VBP diode} 840 1145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1140 1100 0 0 {name=Npd2 model=pmos_lvt l=20n nfin=32 spiceprefix=""}
T {32 fins, two in series: 1:7.5 replica of the ring's pfet starve} 1100 1145 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1400 1100 0 0 {name=Npd1 model=pmos_lvt l=20n nfin=32 spiceprefix=""}
T {32 fins, two in series: 1:7.5 replica of the ring's pfet starve} 1360 1145 0 0 0.15 0.15 {}
C {res.sym} 100 1360 0 0 {name=Rref value='19.75k*rspread' m=1}
T {19.75 k: Vgs / R reference, tracks process far less than a device current} 130 1350 0 0 0.15 0.15 {}
C {res.sym} 360 1360 0 0 {name=Rsa value='7.35k*rspread' m=1}
T {7.35 k: 0.1 V of degeneration, so the cells copy by resistor ratio} 390 1350 0 0 0.15 0.15 {}
C {res.sym} 620 1360 0 0 {name=Rsb value='7.35k*rspread' m=1}
T {7.35 k: as Rsa, keeps the two reference branches equal} 650 1350 0 0 0.15 0.15 {}
C {res.sym} 880 1360 0 0 {name=Rflt value='50k*rspread' m=1}
T {50 k with Cflt: 25 ns low-pass on the static reference} 910 1350 0 0 0.15 0.15 {}
C {capa.sym} 1140 1360 0 0 {name=Cflt value='0.5p*cspread' m=1}
T {0.5 pF to VDD: the code switches the cells, not this gate, so band steps do not wait for it} 1170 1350 0 0 0.15 0.15 {}
C {res.sym} 1400 1360 0 0 {name=Rk0 value='23.3k/5*rspread' m=1}
T {unit resistor over 5: 0.1 V across every cell} 1430 1350 0 0 0.15 0.15 {}
C {res.sym} 100 1560 0 0 {name=Rc0 value='23.3k*rspread' m=1}
T {23.3 k: unit resistor, 0.1 V at 3.4 uA} 130 1550 0 0 0.15 0.15 {}
C {res.sym} 360 1560 0 0 {name=Rc1 value='23.3k/2*rspread' m=1}
T {unit resistor over 2} 390 1550 0 0 0.15 0.15 {}
C {res.sym} 620 1560 0 0 {name=Rc2 value='23.3k/4*rspread' m=1}
T {unit resistor over 4} 650 1550 0 0 0.15 0.15 {}
C {res.sym} 880 1560 0 0 {name=Rc3 value='23.3k/8*rspread' m=1}
T {unit resistor over 8} 910 1550 0 0 0.15 0.15 {}
C {res.sym} 1140 1560 0 0 {name=Rf value='27.4k*rspread' m=1}
T {27.4 k: fine range of about 2.4 band steps, Kvco below 3 GHz/V} 1170 1550 0 0 0.15 0.15 {}
C {capa.sym} 1400 1560 0 0 {name=Chn value='0.6p*cspread' m=1}
T {0.6 pF hold capacitor: pole above 40 MHz at band 0 at ss, edges do not move VBN within a cycle} 1430 1550 0 0 0.15 0.15 {}
C {capa.sym} 100 1760 0 0 {name=Chp value='0.6p*cspread' m=1}
T {0.6 pF hold capacitor to VDD, as Chn} 130 1750 0 0 0.15 0.15 {}
C {capa.sym} 100 2020 0 0 {name=C1 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 220 2020 0 0 {name=C2 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 340 2020 0 0 {name=C3 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 460 2020 0 0 {name=C4 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 580 2020 0 0 {name=C5 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 700 2020 0 0 {name=C6 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 820 2020 0 0 {name=C7 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 940 2020 0 0 {name=C8 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1060 2020 0 0 {name=C9 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1180 2020 0 0 {name=C10 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1300 2020 0 0 {name=C11 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1420 2020 0 0 {name=C12 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1540 2020 0 0 {name=C13 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1660 2020 0 0 {name=C14 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1780 2020 0 0 {name=C15 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 1900 2020 0 0 {name=C16 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 2020 2020 0 0 {name=C17 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 2140 2020 0 0 {name=C18 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 2260 2020 0 0 {name=C19 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 2380 2020 0 0 {name=C20 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 2500 2020 0 0 {name=C21 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 2620 2020 0 0 {name=C22 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 2740 2020 0 0 {name=C23 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 2860 2020 0 0 {name=C24 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 2980 2020 0 0 {name=C25 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 3100 2020 0 0 {name=C26 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 3220 2020 0 0 {name=C27 m=1 value='0.15f*wscale*cspread'}
C {capa.sym} 3340 2020 0 0 {name=C28 m=1 value='0.15f*wscale*cspread'}
C {lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=ry}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=rx}
C {lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 70 0 0 {name=l5 sig_type=std_logic lab=rz}
C {lab_pin.sym} 340 100 0 0 {name=l6 sig_type=std_logic lab=ry}
C {lab_pin.sym} 380 130 0 0 {name=l7 sig_type=std_logic lab=rx}
C {lab_pin.sym} 380 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 70 0 0 {name=l9 sig_type=std_logic lab=ra}
C {lab_pin.sym} 600 100 0 0 {name=l10 sig_type=std_logic lab=rz}
C {lab_pin.sym} 640 130 0 0 {name=l11 sig_type=std_logic lab=rz}
C {lab_pin.sym} 640 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 70 0 0 {name=l13 sig_type=std_logic lab=rb}
C {lab_pin.sym} 860 100 0 0 {name=l14 sig_type=std_logic lab=rz}
C {lab_pin.sym} 900 130 0 0 {name=l15 sig_type=std_logic lab=ry}
C {lab_pin.sym} 900 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 70 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 100 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 130 0 0 {name=l19 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1160 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 70 0 0 {name=l21 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1380 100 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 130 0 0 {name=l23 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1420 100 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 270 0 0 {name=l25 sig_type=std_logic lab=s2}
C {lab_pin.sym} 80 300 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 330 0 0 {name=l27 sig_type=std_logic lab=su}
C {lab_pin.sym} 120 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 270 0 0 {name=l29 sig_type=std_logic lab=su}
C {lab_pin.sym} 340 300 0 0 {name=l30 sig_type=std_logic lab=ry}
C {lab_pin.sym} 380 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 270 0 0 {name=l33 sig_type=std_logic lab=rz}
C {lab_pin.sym} 600 300 0 0 {name=l34 sig_type=std_logic lab=su}
C {lab_pin.sym} 640 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 270 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 300 0 0 {name=l38 sig_type=std_logic lab=B0}
C {lab_pin.sym} 900 330 0 0 {name=l39 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 900 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 270 0 0 {name=l41 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 1120 300 0 0 {name=l42 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1160 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 270 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l46 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1420 330 0 0 {name=l47 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1420 300 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 470 0 0 {name=l49 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 80 500 0 0 {name=l50 sig_type=std_logic lab=B1}
C {lab_pin.sym} 120 530 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 470 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 500 0 0 {name=l54 sig_type=std_logic lab=B2}
C {lab_pin.sym} 380 530 0 0 {name=l55 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 380 500 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 470 0 0 {name=l57 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 600 500 0 0 {name=l58 sig_type=std_logic lab=B2}
C {lab_pin.sym} 640 530 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 500 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 470 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 500 0 0 {name=l62 sig_type=std_logic lab=B3}
C {lab_pin.sym} 900 530 0 0 {name=l63 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 900 500 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 470 0 0 {name=l65 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 1120 500 0 0 {name=l66 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1160 530 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 470 0 0 {name=l69 sig_type=std_logic lab=sk0}
C {lab_pin.sym} 1380 500 0 0 {name=l70 sig_type=std_logic lab=rzf}
C {lab_pin.sym} 1420 530 0 0 {name=l71 sig_type=std_logic lab=dk0}
C {lab_pin.sym} 1420 500 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 670 0 0 {name=l73 sig_type=std_logic lab=dk0}
C {lab_pin.sym} 80 700 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 730 0 0 {name=l75 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 700 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 670 0 0 {name=l77 sig_type=std_logic lab=sc0}
C {lab_pin.sym} 340 700 0 0 {name=l78 sig_type=std_logic lab=rzf}
C {lab_pin.sym} 380 730 0 0 {name=l79 sig_type=std_logic lab=dc0}
C {lab_pin.sym} 380 700 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 670 0 0 {name=l81 sig_type=std_logic lab=dc0}
C {lab_pin.sym} 600 700 0 0 {name=l82 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 640 730 0 0 {name=l83 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 700 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 670 0 0 {name=l85 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 860 700 0 0 {name=l86 sig_type=std_logic lab=rzf}
C {lab_pin.sym} 900 730 0 0 {name=l87 sig_type=std_logic lab=dc1}
C {lab_pin.sym} 900 700 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 670 0 0 {name=l89 sig_type=std_logic lab=dc1}
C {lab_pin.sym} 1120 700 0 0 {name=l90 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1160 730 0 0 {name=l91 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1160 700 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 670 0 0 {name=l93 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 1380 700 0 0 {name=l94 sig_type=std_logic lab=rzf}
C {lab_pin.sym} 1420 730 0 0 {name=l95 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 1420 700 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 870 0 0 {name=l97 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 80 900 0 0 {name=l98 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 120 930 0 0 {name=l99 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 900 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 870 0 0 {name=l101 sig_type=std_logic lab=sc3}
C {lab_pin.sym} 340 900 0 0 {name=l102 sig_type=std_logic lab=rzf}
C {lab_pin.sym} 380 930 0 0 {name=l103 sig_type=std_logic lab=dc3}
C {lab_pin.sym} 380 900 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 870 0 0 {name=l105 sig_type=std_logic lab=dc3}
C {lab_pin.sym} 600 900 0 0 {name=l106 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 640 930 0 0 {name=l107 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 900 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 870 0 0 {name=l109 sig_type=std_logic lab=PG}
C {lab_pin.sym} 860 900 0 0 {name=l110 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 900 930 0 0 {name=l111 sig_type=std_logic lab=sf}
C {lab_pin.sym} 900 900 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 870 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 900 0 0 {name=l114 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1160 930 0 0 {name=l115 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1160 900 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 870 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 900 0 0 {name=l118 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1420 930 0 0 {name=l119 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 900 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1070 0 0 {name=l121 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 80 1100 0 0 {name=l122 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 1130 0 0 {name=l123 sig_type=std_logic lab=e1}
C {lab_pin.sym} 120 1100 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1070 0 0 {name=l125 sig_type=std_logic lab=e1}
C {lab_pin.sym} 340 1100 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 1130 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1100 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1070 0 0 {name=l129 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 600 1100 0 0 {name=l130 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 1130 0 0 {name=l131 sig_type=std_logic lab=f1}
C {lab_pin.sym} 640 1100 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1070 0 0 {name=l133 sig_type=std_logic lab=f1}
C {lab_pin.sym} 860 1100 0 0 {name=l134 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 900 1130 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1100 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 1070 0 0 {name=l137 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1120 1100 0 0 {name=l138 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1160 1130 0 0 {name=l139 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1160 1100 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1070 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 1100 0 0 {name=l142 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 1130 0 0 {name=l143 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1420 1100 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1330 0 0 {name=l145 sig_type=std_logic lab=rx}
C {lab_pin.sym} 100 1390 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 1330 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1390 0 0 {name=l148 sig_type=std_logic lab=ra}
C {lab_pin.sym} 620 1330 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1390 0 0 {name=l150 sig_type=std_logic lab=rb}
C {lab_pin.sym} 880 1330 0 0 {name=l151 sig_type=std_logic lab=rz}
C {lab_pin.sym} 880 1390 0 0 {name=l152 sig_type=std_logic lab=rzf}
C {lab_pin.sym} 1140 1330 0 0 {name=l153 sig_type=std_logic lab=rzf}
C {lab_pin.sym} 1140 1390 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1330 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1390 0 0 {name=l156 sig_type=std_logic lab=sk0}
C {lab_pin.sym} 100 1530 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1590 0 0 {name=l158 sig_type=std_logic lab=sc0}
C {lab_pin.sym} 360 1530 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1590 0 0 {name=l160 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 620 1530 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1590 0 0 {name=l162 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 880 1530 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1590 0 0 {name=l164 sig_type=std_logic lab=sc3}
C {lab_pin.sym} 1140 1530 0 0 {name=l165 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1140 1590 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1530 0 0 {name=l167 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1400 1590 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1730 0 0 {name=l169 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 100 1790 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1990 0 0 {name=l171 sig_type=std_logic lab=rx}
C {lab_pin.sym} 100 2050 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1990 0 0 {name=l173 sig_type=std_logic lab=ry}
C {lab_pin.sym} 220 2050 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1990 0 0 {name=l175 sig_type=std_logic lab=rz}
C {lab_pin.sym} 340 2050 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1990 0 0 {name=l177 sig_type=std_logic lab=ra}
C {lab_pin.sym} 460 2050 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1990 0 0 {name=l179 sig_type=std_logic lab=rb}
C {lab_pin.sym} 580 2050 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 1990 0 0 {name=l181 sig_type=std_logic lab=rzf}
C {lab_pin.sym} 700 2050 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1990 0 0 {name=l183 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 2050 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1990 0 0 {name=l185 sig_type=std_logic lab=s2}
C {lab_pin.sym} 940 2050 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1990 0 0 {name=l187 sig_type=std_logic lab=su}
C {lab_pin.sym} 1060 2050 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1990 0 0 {name=l189 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 1180 2050 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 1990 0 0 {name=l191 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1300 2050 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1990 0 0 {name=l193 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1420 2050 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1990 0 0 {name=l195 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 1540 2050 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 1990 0 0 {name=l197 sig_type=std_logic lab=dk0}
C {lab_pin.sym} 1660 2050 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1990 0 0 {name=l199 sig_type=std_logic lab=dc0}
C {lab_pin.sym} 1780 2050 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1990 0 0 {name=l201 sig_type=std_logic lab=dc1}
C {lab_pin.sym} 1900 2050 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1990 0 0 {name=l203 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 2020 2050 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 1990 0 0 {name=l205 sig_type=std_logic lab=dc3}
C {lab_pin.sym} 2140 2050 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 1990 0 0 {name=l207 sig_type=std_logic lab=sk0}
C {lab_pin.sym} 2260 2050 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 1990 0 0 {name=l209 sig_type=std_logic lab=sc0}
C {lab_pin.sym} 2380 2050 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 1990 0 0 {name=l211 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 2500 2050 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 1990 0 0 {name=l213 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 2620 2050 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 1990 0 0 {name=l215 sig_type=std_logic lab=sc3}
C {lab_pin.sym} 2740 2050 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2860 1990 0 0 {name=l217 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2860 2050 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 1990 0 0 {name=l219 sig_type=std_logic lab=sf}
C {lab_pin.sym} 2980 2050 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3100 1990 0 0 {name=l221 sig_type=std_logic lab=e1}
C {lab_pin.sym} 3100 2050 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 1990 0 0 {name=l223 sig_type=std_logic lab=f1}
C {lab_pin.sym} 3220 2050 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3340 1990 0 0 {name=l225 sig_type=std_logic lab=q1}
C {lab_pin.sym} 3340 2050 0 0 {name=l226 sig_type=std_logic lab=VSS}
