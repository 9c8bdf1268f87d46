v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=UP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=UPB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=DN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=DNB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=TRIM0}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TRIM1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=CPEN}
C {ipin.sym} -400 360 0 0 {name=p10 lab=PRESET}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VCTRL}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=CPEN}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=CPENB}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {min size, static control} 60 25 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=CPEN}
C {lab_pin.sym} 320 -30 0 0 {name=l6 sig_type=std_logic lab=CPENB}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {min size, static control} 360 25 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 620 -30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=TRIM0B}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {min size, static control} 660 25 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 920 -30 0 0 {name=l14 sig_type=std_logic lab=TRIM0B}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {min size, static control} 960 25 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=TRIM1B}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {min size, static control} 1260 25 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1520 -30 0 0 {name=l22 sig_type=std_logic lab=TRIM1B}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {min size, static control} 1560 25 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 1780 0 0 0 {name=l25 sig_type=std_logic lab=CPENB}
C {lab_pin.sym} 1820 -30 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=IREFR0}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {switch, drop small against the resistor} 1860 25 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2100 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 2080 0 0 0 {name=l29 sig_type=std_logic lab=TRIM0B}
C {lab_pin.sym} 2120 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=IREFR1}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {switch, drop small against the resistor} 2160 25 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} -20 200 0 0 {name=l33 sig_type=std_logic lab=TRIM1B}
C {lab_pin.sym} 20 170 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=IREFR2}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {switch, drop small against the resistor} 60 225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 280 200 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 170 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 230 0 0 {name=l39 sig_type=std_logic lab=VBNS}
C {lab_pin.sym} 320 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {reference diode, two in series for output resistance} 360 225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 200 0 0 {name=N11 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 580 200 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 170 0 0 {name=l42 sig_type=std_logic lab=VBNS}
C {lab_pin.sym} 620 230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {reference diode, two in series for output resistance} 660 225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 880 200 0 0 {name=l45 sig_type=std_logic lab=CPENB}
C {lab_pin.sym} 920 170 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {holds sinks off when disabled} 960 225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 200 0 0 {name=N13 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 1180 200 0 0 {name=l49 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 170 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 230 0 0 {name=l51 sig_type=std_logic lab=BPS}
C {lab_pin.sym} 1220 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {copies the reference 1:1} 1260 225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 200 0 0 {name=N14 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 1480 200 0 0 {name=l53 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 170 0 0 {name=l54 sig_type=std_logic lab=BPS}
C {lab_pin.sym} 1520 230 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {copies the reference 1:1} 1560 225 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 200 0 0 {name=N15 model=pmos_lvt l=20n nfin=3 spiceprefix=""}
C {lab_pin.sym} 1780 200 0 0 {name=l57 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 170 0 0 {name=l58 sig_type=std_logic lab=BPT}
C {lab_pin.sym} 1820 230 0 0 {name=l59 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 200 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {diode, 1/3 of the up source} 1860 225 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2100 200 0 0 {name=N16 model=pmos_lvt l=20n nfin=3 spiceprefix=""}
C {lab_pin.sym} 2080 200 0 0 {name=l61 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2120 170 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 230 0 0 {name=l63 sig_type=std_logic lab=BPT}
C {lab_pin.sym} 2120 200 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {diode, 1/3 of the up source} 2160 225 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 400 0 0 {name=N17 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} -20 400 0 0 {name=l65 sig_type=std_logic lab=CPEN}
C {lab_pin.sym} 20 370 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l67 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {holds up source off when disabled} 60 425 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 400 0 0 {name=N18 model=pmos_lvt l=20n nfin=9 spiceprefix=""}
C {lab_pin.sym} 280 400 0 0 {name=l69 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 370 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 430 0 0 {name=l71 sig_type=std_logic lab=SPM}
C {lab_pin.sym} 320 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {up source, 3x the diode} 360 425 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 400 0 0 {name=N19 model=pmos_lvt l=20n nfin=9 spiceprefix=""}
C {lab_pin.sym} 580 400 0 0 {name=l73 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 370 0 0 {name=l74 sig_type=std_logic lab=SPM}
C {lab_pin.sym} 620 430 0 0 {name=l75 sig_type=std_logic lab=SP}
C {lab_pin.sym} 620 400 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {up source, 3x the diode} 660 425 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 400 0 0 {name=N20 model=pmos_slvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 880 400 0 0 {name=l77 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 920 370 0 0 {name=l78 sig_type=std_logic lab=SP}
C {lab_pin.sym} 920 430 0 0 {name=l79 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 920 400 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {low threshold so it conducts at VCTRL = 0.2 V} 960 425 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 400 0 0 {name=N21 model=pmos_slvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 1180 400 0 0 {name=l81 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1220 370 0 0 {name=l82 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1220 430 0 0 {name=l83 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 1220 400 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {dummy path, same as the main switch} 1260 425 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 400 0 0 {name=N22 model=nmos_lvt l=20n nfin=3 spiceprefix=""}
C {lab_pin.sym} 1480 400 0 0 {name=l85 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 370 0 0 {name=l86 sig_type=std_logic lab=SNM}
C {lab_pin.sym} 1520 430 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {fixed part of the down sink} 1560 425 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 400 0 0 {name=N23 model=nmos_lvt l=20n nfin=3 spiceprefix=""}
C {lab_pin.sym} 1780 400 0 0 {name=l89 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 370 0 0 {name=l90 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1820 430 0 0 {name=l91 sig_type=std_logic lab=SNM}
C {lab_pin.sym} 1820 400 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {fixed part of the down sink} 1860 425 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 400 0 0 {name=N24 model=nmos_lvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 2080 400 0 0 {name=l93 sig_type=std_logic lab=ADJ}
C {lab_pin.sym} 2120 370 0 0 {name=l94 sig_type=std_logic lab=SXM}
C {lab_pin.sym} 2120 430 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 400 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {adjustable part, covers mismatch over VCTRL} 2160 425 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 600 0 0 {name=N25 model=nmos_lvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} -20 600 0 0 {name=l97 sig_type=std_logic lab=ADJ}
C {lab_pin.sym} 20 570 0 0 {name=l98 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 630 0 0 {name=l99 sig_type=std_logic lab=SXM}
C {lab_pin.sym} 20 600 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {adjustable part, covers mismatch over VCTRL} 60 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 600 0 0 {name=N26 model=nmos_slvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 280 600 0 0 {name=l101 sig_type=std_logic lab=DN}
C {lab_pin.sym} 320 570 0 0 {name=l102 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 320 630 0 0 {name=l103 sig_type=std_logic lab=SN}
C {lab_pin.sym} 320 600 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {low threshold so it conducts at VCTRL = 0.5 V} 360 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 600 0 0 {name=N27 model=nmos_slvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 580 600 0 0 {name=l105 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 620 570 0 0 {name=l106 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 620 630 0 0 {name=l107 sig_type=std_logic lab=SN}
C {lab_pin.sym} 620 600 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {dummy path, same as the main switch} 660 625 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 600 0 0 {name=N28 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 880 600 0 0 {name=l109 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 570 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 630 0 0 {name=l111 sig_type=std_logic lab=PT}
C {lab_pin.sym} 920 600 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {PMOS pair tail, about 6 uA} 960 625 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 600 0 0 {name=N29 model=pmos_slvt l=20n nfin=8 spiceprefix=""}
C {lab_pin.sym} 1180 600 0 0 {name=l113 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 1220 570 0 0 {name=l114 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1220 630 0 0 {name=l115 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 600 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {wide low-threshold pair in weak inversion} 1260 625 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 600 0 0 {name=N30 model=pmos_slvt l=20n nfin=8 spiceprefix=""}
C {lab_pin.sym} 1480 600 0 0 {name=l117 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1520 570 0 0 {name=l118 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1520 630 0 0 {name=l119 sig_type=std_logic lab=PV}
C {lab_pin.sym} 1520 600 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {wide low-threshold pair in weak inversion} 1560 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 600 0 0 {name=N31 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 1780 600 0 0 {name=l121 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 570 0 0 {name=l122 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1820 630 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {NMOS pair tail, about the PMOS tail current} 1860 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 600 0 0 {name=N32 model=nmos_slvt l=20n nfin=8 spiceprefix=""}
C {lab_pin.sym} 2080 600 0 0 {name=l125 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 2120 570 0 0 {name=l126 sig_type=std_logic lab=ND}
C {lab_pin.sym} 2120 630 0 0 {name=l127 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2120 600 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {wide low-threshold pair in weak inversion} 2160 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 800 0 0 {name=N33 model=nmos_slvt l=20n nfin=8 spiceprefix=""}
C {lab_pin.sym} -20 800 0 0 {name=l129 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 20 770 0 0 {name=l130 sig_type=std_logic lab=NV}
C {lab_pin.sym} 20 830 0 0 {name=l131 sig_type=std_logic lab=NT}
C {lab_pin.sym} 20 800 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {wide low-threshold pair in weak inversion} 60 825 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 800 0 0 {name=N34 model=pmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 280 800 0 0 {name=l133 sig_type=std_logic lab=ND}
C {lab_pin.sym} 320 770 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 830 0 0 {name=l135 sig_type=std_logic lab=ND}
C {lab_pin.sym} 320 800 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {low-threshold mirror leaves the NMOS pair headroom at VCTRL = 0.5 V} 360 825 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 800 0 0 {name=N35 model=pmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 580 800 0 0 {name=l137 sig_type=std_logic lab=ND}
C {lab_pin.sym} 620 770 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 830 0 0 {name=l139 sig_type=std_logic lab=ADJ}
C {lab_pin.sym} 620 800 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {low-threshold mirror leaves the NMOS pair headroom at VCTRL = 0.5 V} 660 825 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 800 0 0 {name=N36 model=pmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 880 800 0 0 {name=l141 sig_type=std_logic lab=NV}
C {lab_pin.sym} 920 770 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 830 0 0 {name=l143 sig_type=std_logic lab=NV}
C {lab_pin.sym} 920 800 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {low-threshold mirror leaves the NMOS pair headroom at VCTRL = 0.5 V} 960 825 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 800 0 0 {name=N37 model=pmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 1180 800 0 0 {name=l145 sig_type=std_logic lab=NV}
C {lab_pin.sym} 1220 770 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 830 0 0 {name=l147 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 800 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {low-threshold mirror leaves the NMOS pair headroom at VCTRL = 0.5 V} 1260 825 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 800 0 0 {name=N38 model=nmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 1480 800 0 0 {name=l149 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1520 770 0 0 {name=l150 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1520 830 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 800 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {low-threshold mirror leaves the PMOS pair headroom at VCTRL = 0.2 V} 1560 825 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 800 0 0 {name=N39 model=nmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 1780 800 0 0 {name=l153 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1820 770 0 0 {name=l154 sig_type=std_logic lab=ADJ}
C {lab_pin.sym} 1820 830 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 800 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {low-threshold mirror leaves the PMOS pair headroom at VCTRL = 0.2 V} 1860 825 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 800 0 0 {name=N40 model=nmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 2080 800 0 0 {name=l157 sig_type=std_logic lab=PV}
C {lab_pin.sym} 2120 770 0 0 {name=l158 sig_type=std_logic lab=PV}
C {lab_pin.sym} 2120 830 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 800 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {low-threshold mirror leaves the PMOS pair headroom at VCTRL = 0.2 V} 2160 825 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=N41 model=nmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} -20 1000 0 0 {name=l161 sig_type=std_logic lab=PV}
C {lab_pin.sym} 20 970 0 0 {name=l162 sig_type=std_logic lab=ND}
C {lab_pin.sym} 20 1030 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {low-threshold mirror leaves the PMOS pair headroom at VCTRL = 0.2 V} 60 1025 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1000 0 0 {name=N42 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 280 1000 0 0 {name=l165 sig_type=std_logic lab=CPENB}
C {lab_pin.sym} 320 970 0 0 {name=l166 sig_type=std_logic lab=ADJ}
C {lab_pin.sym} 320 1030 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {adjustable leg off when disabled} 360 1025 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 1000 0 0 {name=N43 model=nmos_rvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 580 1000 0 0 {name=l169 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 620 970 0 0 {name=l170 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 620 1030 0 0 {name=l171 sig_type=std_logic lab=PRS}
C {lab_pin.sym} 620 1000 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {two regular-threshold devices in series for low leakage at 125 C} 660 1025 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 1000 0 0 {name=N44 model=nmos_rvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 880 1000 0 0 {name=l173 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 920 970 0 0 {name=l174 sig_type=std_logic lab=PRS}
C {lab_pin.sym} 920 1030 0 0 {name=l175 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 920 1000 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {two regular-threshold devices in series for low leakage at 125 C} 960 1025 0 0 0.15 0.15 {}
C {capa.sym} 0 1300 0 0 {name=C1 m=1 value="'20f*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1270 0 0 {name=l177 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 0 1330 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {dummy node, small for loop phase margin} 20 1335 0 0 0.15 0.15 {}
C {capa.sym} 150 1300 0 0 {name=C2 m=1 value="'200f*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 150 1270 0 0 {name=l179 sig_type=std_logic lab=ADJ}
C {lab_pin.sym} 150 1330 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {dominant pole of the matching loop} 170 1335 0 0 0.15 0.15 {}
C {capa.sym} 300 1300 0 0 {name=C3 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1270 0 0 {name=l181 sig_type=std_logic lab=ADJ}
C {lab_pin.sym} 300 1330 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {capa.sym} 450 1300 0 0 {name=C4 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 1270 0 0 {name=l183 sig_type=std_logic lab=BPS}
C {lab_pin.sym} 450 1330 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1300 0 0 {name=C5 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1270 0 0 {name=l185 sig_type=std_logic lab=BPT}
C {lab_pin.sym} 600 1330 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {capa.sym} 750 1300 0 0 {name=C6 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 750 1270 0 0 {name=l187 sig_type=std_logic lab=CPENB}
C {lab_pin.sym} 750 1330 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {capa.sym} 900 1300 0 0 {name=C7 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1270 0 0 {name=l189 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 900 1330 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {capa.sym} 1050 1300 0 0 {name=C8 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1050 1270 0 0 {name=l191 sig_type=std_logic lab=IREFR0}
C {lab_pin.sym} 1050 1330 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1300 0 0 {name=C9 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1270 0 0 {name=l193 sig_type=std_logic lab=IREFR1}
C {lab_pin.sym} 1200 1330 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {capa.sym} 1350 1300 0 0 {name=C10 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1350 1270 0 0 {name=l195 sig_type=std_logic lab=IREFR2}
C {lab_pin.sym} 1350 1330 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {capa.sym} 1500 1300 0 0 {name=C11 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1270 0 0 {name=l197 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1500 1330 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {capa.sym} 1650 1300 0 0 {name=C12 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 1270 0 0 {name=l199 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1650 1330 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1420 0 0 {name=C13 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1390 0 0 {name=l201 sig_type=std_logic lab=NV}
C {lab_pin.sym} 0 1450 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {capa.sym} 150 1420 0 0 {name=C14 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 150 1390 0 0 {name=l203 sig_type=std_logic lab=PD}
C {lab_pin.sym} 150 1450 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {capa.sym} 300 1420 0 0 {name=C15 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1390 0 0 {name=l205 sig_type=std_logic lab=PRS}
C {lab_pin.sym} 300 1450 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {capa.sym} 450 1420 0 0 {name=C16 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 1390 0 0 {name=l207 sig_type=std_logic lab=PT}
C {lab_pin.sym} 450 1450 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1420 0 0 {name=C17 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1390 0 0 {name=l209 sig_type=std_logic lab=PV}
C {lab_pin.sym} 600 1450 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {capa.sym} 750 1420 0 0 {name=C18 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 750 1390 0 0 {name=l211 sig_type=std_logic lab=SN}
C {lab_pin.sym} 750 1450 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {capa.sym} 900 1420 0 0 {name=C19 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1390 0 0 {name=l213 sig_type=std_logic lab=SNM}
C {lab_pin.sym} 900 1450 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {capa.sym} 1050 1420 0 0 {name=C20 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1050 1390 0 0 {name=l215 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1050 1450 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1420 0 0 {name=C21 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1390 0 0 {name=l217 sig_type=std_logic lab=SPM}
C {lab_pin.sym} 1200 1450 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {capa.sym} 1350 1420 0 0 {name=C22 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1350 1390 0 0 {name=l219 sig_type=std_logic lab=SXM}
C {lab_pin.sym} 1350 1450 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {capa.sym} 1500 1420 0 0 {name=C23 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1390 0 0 {name=l221 sig_type=std_logic lab=TRIM0B}
C {lab_pin.sym} 1500 1450 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {capa.sym} 1650 1420 0 0 {name=C24 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 1390 0 0 {name=l223 sig_type=std_logic lab=TRIM1B}
C {lab_pin.sym} 1650 1450 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1540 0 0 {name=C25 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1510 0 0 {name=l225 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 0 1570 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {capa.sym} 150 1540 0 0 {name=C26 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 150 1510 0 0 {name=l227 sig_type=std_logic lab=VBNS}
C {lab_pin.sym} 150 1570 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {capa.sym} 300 1540 0 0 {name=C27 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1510 0 0 {name=l229 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 300 1570 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {capa.sym} 450 1540 0 0 {name=C28 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 1510 0 0 {name=l231 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 450 1570 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {res.sym} 600 1540 0 0 {name=R1 value="'46.6667k*rspread'" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 600 1510 0 0 {name=l233 sig_type=std_logic lab=IREFR0}
C {lab_pin.sym} 600 1570 0 0 {name=l234 sig_type=std_logic lab=VBN}
T {3 trim units} 620 1575 0 0 0.15 0.15 {}
C {res.sym} 750 1540 0 0 {name=R2 value="'140k*rspread'" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 750 1510 0 0 {name=l235 sig_type=std_logic lab=IREFR1}
C {lab_pin.sym} 750 1570 0 0 {name=l236 sig_type=std_logic lab=VBN}
T {1 trim units} 770 1575 0 0 0.15 0.15 {}
C {res.sym} 900 1540 0 0 {name=R3 value="'70k*rspread'" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 900 1510 0 0 {name=l237 sig_type=std_logic lab=IREFR2}
C {lab_pin.sym} 900 1570 0 0 {name=l238 sig_type=std_logic lab=VBN}
T {2 trim units} 920 1575 0 0 0.15 0.15 {}
C {res.sym} 1050 1540 0 0 {name=R4 value="'300k*rspread'" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1050 1510 0 0 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1050 1570 0 0 {name=l240 sig_type=std_logic lab=VPRE}
T {divider, about 1 uA} 1070 1575 0 0 0.15 0.15 {}
C {res.sym} 1200 1540 0 0 {name=R5 value="'300k*rspread'" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1200 1510 0 0 {name=l241 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 1200 1570 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {divider, about 1 uA} 1220 1575 0 0 0.15 0.15 {}
