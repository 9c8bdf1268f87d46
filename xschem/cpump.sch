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
C {ipin.sym} -400 400 0 0 {name=p11 lab=VBN}
C {ipin.sym} -400 440 0 0 {name=p12 lab=VBP}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VCTRL}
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
C {asap7/nfet.sym} 1800 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 1780 0 0 0 {name=l25 sig_type=std_logic lab=CPEN}
C {lab_pin.sym} 1820 -30 0 0 {name=l26 sig_type=std_logic lab=PG0}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {passes VBP to the source gates, no DC current} 1860 25 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2100 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 2080 0 0 0 {name=l29 sig_type=std_logic lab=CPEN}
C {lab_pin.sym} 2120 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=PG0}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {holds the sources off when disabled} 2160 25 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} -20 200 0 0 {name=l33 sig_type=std_logic lab=CPEN}
C {lab_pin.sym} 20 170 0 0 {name=l34 sig_type=std_logic lab=NG0}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {passes VBN to the sink gates, no DC current} 60 225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 280 200 0 0 {name=l37 sig_type=std_logic lab=CPENB}
C {lab_pin.sym} 320 170 0 0 {name=l38 sig_type=std_logic lab=NG0}
C {lab_pin.sym} 320 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {holds the sinks off when disabled} 360 225 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 580 200 0 0 {name=l41 sig_type=std_logic lab=TRIM0B}
C {lab_pin.sym} 620 170 0 0 {name=l42 sig_type=std_logic lab=PG0}
C {lab_pin.sym} 620 230 0 0 {name=l43 sig_type=std_logic lab=PG1}
C {lab_pin.sym} 620 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {trim gate follows the enabled source gate} 660 225 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 200 0 0 {name=N12 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 880 200 0 0 {name=l45 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 920 170 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 230 0 0 {name=l47 sig_type=std_logic lab=PG1}
C {lab_pin.sym} 920 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {trim leg off} 960 225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 200 0 0 {name=N13 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 1180 200 0 0 {name=l49 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1220 170 0 0 {name=l50 sig_type=std_logic lab=NG1}
C {lab_pin.sym} 1220 230 0 0 {name=l51 sig_type=std_logic lab=NG0}
C {lab_pin.sym} 1220 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {trim gate follows the enabled sink gate} 1260 225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 200 0 0 {name=N14 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 1480 200 0 0 {name=l53 sig_type=std_logic lab=TRIM0B}
C {lab_pin.sym} 1520 170 0 0 {name=l54 sig_type=std_logic lab=NG1}
C {lab_pin.sym} 1520 230 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {trim leg off} 1560 225 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 200 0 0 {name=N15 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 1780 200 0 0 {name=l57 sig_type=std_logic lab=TRIM1B}
C {lab_pin.sym} 1820 170 0 0 {name=l58 sig_type=std_logic lab=PG0}
C {lab_pin.sym} 1820 230 0 0 {name=l59 sig_type=std_logic lab=PG2}
C {lab_pin.sym} 1820 200 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {trim gate follows the enabled source gate} 1860 225 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2100 200 0 0 {name=N16 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 2080 200 0 0 {name=l61 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2120 170 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 230 0 0 {name=l63 sig_type=std_logic lab=PG2}
C {lab_pin.sym} 2120 200 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {trim leg off} 2160 225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 400 0 0 {name=N17 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} -20 400 0 0 {name=l65 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 20 370 0 0 {name=l66 sig_type=std_logic lab=NG2}
C {lab_pin.sym} 20 430 0 0 {name=l67 sig_type=std_logic lab=NG0}
C {lab_pin.sym} 20 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {trim gate follows the enabled sink gate} 60 425 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 400 0 0 {name=N18 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 280 400 0 0 {name=l69 sig_type=std_logic lab=TRIM1B}
C {lab_pin.sym} 320 370 0 0 {name=l70 sig_type=std_logic lab=NG2}
C {lab_pin.sym} 320 430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {trim leg off} 360 425 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 400 0 0 {name=N19 model=pmos_lvt l=20n nfin=12 spiceprefix=""}
C {lab_pin.sym} 580 400 0 0 {name=l73 sig_type=std_logic lab=PG0}
C {lab_pin.sym} 620 370 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 430 0 0 {name=l75 sig_type=std_logic lab=SA0}
C {lab_pin.sym} 620 400 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {up source, three units} 660 425 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 400 0 0 {name=N20 model=pmos_lvt l=20n nfin=12 spiceprefix=""}
C {lab_pin.sym} 880 400 0 0 {name=l77 sig_type=std_logic lab=PG0}
C {lab_pin.sym} 920 370 0 0 {name=l78 sig_type=std_logic lab=SA0}
C {lab_pin.sym} 920 430 0 0 {name=l79 sig_type=std_logic lab=SP}
C {lab_pin.sym} 920 400 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {up source, three units} 960 425 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 400 0 0 {name=N21 model=pmos_lvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 1180 400 0 0 {name=l81 sig_type=std_logic lab=PG1}
C {lab_pin.sym} 1220 370 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l83 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 1220 400 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {up source trim, one unit} 1260 425 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 400 0 0 {name=N22 model=pmos_lvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 1480 400 0 0 {name=l85 sig_type=std_logic lab=PG1}
C {lab_pin.sym} 1520 370 0 0 {name=l86 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 1520 430 0 0 {name=l87 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1520 400 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {up source trim, one unit} 1560 425 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 400 0 0 {name=N23 model=pmos_lvt l=20n nfin=8 spiceprefix=""}
C {lab_pin.sym} 1780 400 0 0 {name=l89 sig_type=std_logic lab=PG2}
C {lab_pin.sym} 1820 370 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 430 0 0 {name=l91 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 1820 400 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {up source trim, two units} 1860 425 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2100 400 0 0 {name=N24 model=pmos_lvt l=20n nfin=8 spiceprefix=""}
C {lab_pin.sym} 2080 400 0 0 {name=l93 sig_type=std_logic lab=PG2}
C {lab_pin.sym} 2120 370 0 0 {name=l94 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 2120 430 0 0 {name=l95 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2120 400 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {up source trim, two units} 2160 425 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 600 0 0 {name=N25 model=nmos_lvt l=20n nfin=6 spiceprefix=""}
C {lab_pin.sym} -20 600 0 0 {name=l97 sig_type=std_logic lab=NG0}
C {lab_pin.sym} 20 570 0 0 {name=l98 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 20 630 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {fixed sink, half of three units} 60 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 600 0 0 {name=N26 model=nmos_lvt l=20n nfin=6 spiceprefix=""}
C {lab_pin.sym} 280 600 0 0 {name=l101 sig_type=std_logic lab=NG0}
C {lab_pin.sym} 320 570 0 0 {name=l102 sig_type=std_logic lab=SN}
C {lab_pin.sym} 320 630 0 0 {name=l103 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 320 600 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {fixed sink, half of three units} 360 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 600 0 0 {name=N27 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 580 600 0 0 {name=l105 sig_type=std_logic lab=NG1}
C {lab_pin.sym} 620 570 0 0 {name=l106 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 620 630 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {fixed sink trim, half of one unit} 660 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 600 0 0 {name=N28 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 880 600 0 0 {name=l109 sig_type=std_logic lab=NG1}
C {lab_pin.sym} 920 570 0 0 {name=l110 sig_type=std_logic lab=SN}
C {lab_pin.sym} 920 630 0 0 {name=l111 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 920 600 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {fixed sink trim, half of one unit} 960 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 600 0 0 {name=N29 model=nmos_lvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 1180 600 0 0 {name=l113 sig_type=std_logic lab=NG2}
C {lab_pin.sym} 1220 570 0 0 {name=l114 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1220 630 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {fixed sink trim, half of two units} 1260 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 600 0 0 {name=N30 model=nmos_lvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 1480 600 0 0 {name=l117 sig_type=std_logic lab=NG2}
C {lab_pin.sym} 1520 570 0 0 {name=l118 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1520 630 0 0 {name=l119 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1520 600 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {fixed sink trim, half of two units} 1560 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 600 0 0 {name=N31 model=nmos_lvt l=20n nfin=12 spiceprefix=""}
C {lab_pin.sym} 1780 600 0 0 {name=l121 sig_type=std_logic lab=ADJ}
C {lab_pin.sym} 1820 570 0 0 {name=l122 sig_type=std_logic lab=SXM}
C {lab_pin.sym} 1820 630 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {adjustable half, covers every trim and the mismatch over VCTRL} 1860 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 600 0 0 {name=N32 model=nmos_lvt l=20n nfin=12 spiceprefix=""}
C {lab_pin.sym} 2080 600 0 0 {name=l125 sig_type=std_logic lab=ADJ}
C {lab_pin.sym} 2120 570 0 0 {name=l126 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2120 630 0 0 {name=l127 sig_type=std_logic lab=SXM}
C {lab_pin.sym} 2120 600 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {adjustable half, covers every trim and the mismatch over VCTRL} 2160 625 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 800 0 0 {name=N33 model=pmos_lvt l=20n nfin=6 spiceprefix=""}
C {lab_pin.sym} -20 800 0 0 {name=l129 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 20 770 0 0 {name=l130 sig_type=std_logic lab=SP}
C {lab_pin.sym} 20 830 0 0 {name=l131 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 20 800 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {regular low threshold, slvt leaks 3 nA at 0.5 V and 125 C} 60 825 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 800 0 0 {name=N34 model=pmos_lvt l=20n nfin=6 spiceprefix=""}
C {lab_pin.sym} 280 800 0 0 {name=l133 sig_type=std_logic lab=UP}
C {lab_pin.sym} 320 770 0 0 {name=l134 sig_type=std_logic lab=SP}
C {lab_pin.sym} 320 830 0 0 {name=l135 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 320 800 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {dummy path, same as the main switch} 360 825 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 800 0 0 {name=N35 model=nmos_slvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 580 800 0 0 {name=l137 sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 770 0 0 {name=l138 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 620 830 0 0 {name=l139 sig_type=std_logic lab=SN}
C {lab_pin.sym} 620 800 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {low threshold so it conducts at VCTRL = 0.5 V} 660 825 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 800 0 0 {name=N36 model=nmos_slvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 880 800 0 0 {name=l141 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 920 770 0 0 {name=l142 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 920 830 0 0 {name=l143 sig_type=std_logic lab=SN}
C {lab_pin.sym} 920 800 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {dummy path, same as the main switch} 960 825 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 800 0 0 {name=N37 model=pmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 1180 800 0 0 {name=l145 sig_type=std_logic lab=PG0}
C {lab_pin.sym} 1220 770 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 830 0 0 {name=l147 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1220 800 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {PMOS pair tail, a few uA} 1260 825 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 800 0 0 {name=N38 model=pmos_slvt l=20n nfin=8 spiceprefix=""}
C {lab_pin.sym} 1480 800 0 0 {name=l149 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 1520 770 0 0 {name=l150 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1520 830 0 0 {name=l151 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1520 800 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {wide low-threshold pair in weak inversion} 1560 825 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 800 0 0 {name=N39 model=pmos_slvt l=20n nfin=8 spiceprefix=""}
C {lab_pin.sym} 1780 800 0 0 {name=l153 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1820 770 0 0 {name=l154 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1820 830 0 0 {name=l155 sig_type=std_logic lab=PV}
C {lab_pin.sym} 1820 800 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {wide low-threshold pair in weak inversion} 1860 825 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 800 0 0 {name=N40 model=nmos_lvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 2080 800 0 0 {name=l157 sig_type=std_logic lab=NG0}
C {lab_pin.sym} 2120 770 0 0 {name=l158 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2120 830 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 800 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {NMOS pair tail, about the PMOS tail current} 2160 825 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=N41 model=nmos_slvt l=20n nfin=8 spiceprefix=""}
C {lab_pin.sym} -20 1000 0 0 {name=l161 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 20 970 0 0 {name=l162 sig_type=std_logic lab=ND}
C {lab_pin.sym} 20 1030 0 0 {name=l163 sig_type=std_logic lab=NT}
C {lab_pin.sym} 20 1000 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {wide low-threshold pair in weak inversion} 60 1025 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1000 0 0 {name=N42 model=nmos_slvt l=20n nfin=8 spiceprefix=""}
C {lab_pin.sym} 280 1000 0 0 {name=l165 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 320 970 0 0 {name=l166 sig_type=std_logic lab=NV}
C {lab_pin.sym} 320 1030 0 0 {name=l167 sig_type=std_logic lab=NT}
C {lab_pin.sym} 320 1000 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {wide low-threshold pair in weak inversion} 360 1025 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 1000 0 0 {name=N43 model=pmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 580 1000 0 0 {name=l169 sig_type=std_logic lab=ND}
C {lab_pin.sym} 620 970 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1030 0 0 {name=l171 sig_type=std_logic lab=ND}
C {lab_pin.sym} 620 1000 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {low-threshold mirror leaves the NMOS pair headroom at VCTRL = 0.5 V} 660 1025 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 1000 0 0 {name=N44 model=pmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 880 1000 0 0 {name=l173 sig_type=std_logic lab=ND}
C {lab_pin.sym} 920 970 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1030 0 0 {name=l175 sig_type=std_logic lab=ADJ}
C {lab_pin.sym} 920 1000 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {low-threshold mirror leaves the NMOS pair headroom at VCTRL = 0.5 V} 960 1025 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1000 0 0 {name=N45 model=pmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 1180 1000 0 0 {name=l177 sig_type=std_logic lab=NV}
C {lab_pin.sym} 1220 970 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1030 0 0 {name=l179 sig_type=std_logic lab=NV}
C {lab_pin.sym} 1220 1000 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {low-threshold mirror leaves the NMOS pair headroom at VCTRL = 0.5 V} 1260 1025 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 1000 0 0 {name=N46 model=pmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 1480 1000 0 0 {name=l181 sig_type=std_logic lab=NV}
C {lab_pin.sym} 1520 970 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1030 0 0 {name=l183 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1520 1000 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {low-threshold mirror leaves the NMOS pair headroom at VCTRL = 0.5 V} 1560 1025 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 1000 0 0 {name=N47 model=nmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 1780 1000 0 0 {name=l185 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1820 970 0 0 {name=l186 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1820 1030 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {low-threshold mirror leaves the PMOS pair headroom at VCTRL = 0.2 V} 1860 1025 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 1000 0 0 {name=N48 model=nmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 2080 1000 0 0 {name=l189 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2120 970 0 0 {name=l190 sig_type=std_logic lab=ADJ}
C {lab_pin.sym} 2120 1030 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1000 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {low-threshold mirror leaves the PMOS pair headroom at VCTRL = 0.2 V} 2160 1025 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1200 0 0 {name=N49 model=nmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} -20 1200 0 0 {name=l193 sig_type=std_logic lab=PV}
C {lab_pin.sym} 20 1170 0 0 {name=l194 sig_type=std_logic lab=PV}
C {lab_pin.sym} 20 1230 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {low-threshold mirror leaves the PMOS pair headroom at VCTRL = 0.2 V} 60 1225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 1200 0 0 {name=N50 model=nmos_slvt l=20n nfin=2 spiceprefix=""}
C {lab_pin.sym} 280 1200 0 0 {name=l197 sig_type=std_logic lab=PV}
C {lab_pin.sym} 320 1170 0 0 {name=l198 sig_type=std_logic lab=ND}
C {lab_pin.sym} 320 1230 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1200 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {low-threshold mirror leaves the PMOS pair headroom at VCTRL = 0.2 V} 360 1225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 600 1200 0 0 {name=N51 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 580 1200 0 0 {name=l201 sig_type=std_logic lab=CPENB}
C {lab_pin.sym} 620 1170 0 0 {name=l202 sig_type=std_logic lab=ADJ}
C {lab_pin.sym} 620 1230 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {adjustable leg off when disabled} 660 1225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 1200 0 0 {name=N52 model=nmos_lvt l=20n nfin=8 spiceprefix=""}
C {lab_pin.sym} 880 1200 0 0 {name=l205 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 920 1170 0 0 {name=l206 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 920 1230 0 0 {name=l207 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 920 1200 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {preset pass, 8 fins for C1 within 1 mV in 80 ns at ss; slvt leaks more with PRESET off, and a PMOS beside it 0.5 nA from its well} 960 1225 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1200 0 0 {name=N53 model=pmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 1180 1200 0 0 {name=l209 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 1220 1170 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1230 0 0 {name=l211 sig_type=std_logic lab=PRESETB}
C {lab_pin.sym} 1220 1200 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {min size, static control} 1260 1225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 1200 0 0 {name=N54 model=nmos_lvt l=20n nfin=1 spiceprefix=""}
C {lab_pin.sym} 1480 1200 0 0 {name=l277 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 1520 1170 0 0 {name=l278 sig_type=std_logic lab=PRESETB}
C {lab_pin.sym} 1520 1230 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1200 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {min size, static control} 1560 1225 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 1200 0 0 {name=N55 model=pmos_lvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 1780 1200 0 0 {name=l281 sig_type=std_logic lab=PRESETB}
C {lab_pin.sym} 1820 1170 0 0 {name=l282 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1230 0 0 {name=l283 sig_type=std_logic lab=PTOP}
C {lab_pin.sym} 1820 1200 0 0 {name=l284 sig_type=std_logic lab=VDD}
T {divider switch, a few hundred ohms beside 16 kOhm} 1860 1225 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 1200 0 0 {name=N56 model=nmos_lvt l=20n nfin=4 spiceprefix=""}
C {lab_pin.sym} 2080 1200 0 0 {name=l285 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 2120 1170 0 0 {name=l286 sig_type=std_logic lab=PBOT}
C {lab_pin.sym} 2120 1230 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1200 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {divider switch, a few hundred ohms beside 16 kOhm} 2160 1225 0 0 0.15 0.15 {}
C {capa.sym} 0 1500 0 0 {name=C1 m=1 value="'20f*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1470 0 0 {name=l213 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 0 1530 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {dummy node, small for loop phase margin} 20 1535 0 0 0.15 0.15 {}
C {capa.sym} 150 1500 0 0 {name=C2 m=1 value="'200f*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 150 1470 0 0 {name=l215 sig_type=std_logic lab=ADJ}
C {lab_pin.sym} 150 1530 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {dominant pole of the matching loop} 170 1535 0 0 0.15 0.15 {}
C {res.sym} 300 1500 0 0 {name=R1 value="'16k*rspread'" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 300 1470 0 0 {name=l217 sig_type=std_logic lab=PTOP}
C {lab_pin.sym} 300 1530 0 0 {name=l218 sig_type=std_logic lab=VPRE}
T {divider, 8 kOhm source for a fast preset, 21 uA under PRESET only} 320 1535 0 0 0.15 0.15 {}
C {res.sym} 450 1500 0 0 {name=R2 value="'16k*rspread'" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 450 1470 0 0 {name=l219 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 450 1530 0 0 {name=l220 sig_type=std_logic lab=PBOT}
T {divider, 8 kOhm source for a fast preset, 21 uA under PRESET only} 470 1535 0 0 0.15 0.15 {}
C {capa.sym} 600 1500 0 0 {name=C3 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1470 0 0 {name=l221 sig_type=std_logic lab=ADJ}
C {lab_pin.sym} 600 1530 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {capa.sym} 750 1500 0 0 {name=C4 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 750 1470 0 0 {name=l223 sig_type=std_logic lab=CPENB}
C {lab_pin.sym} 750 1530 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {capa.sym} 900 1500 0 0 {name=C5 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1470 0 0 {name=l225 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 900 1530 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {capa.sym} 1050 1500 0 0 {name=C6 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1050 1470 0 0 {name=l227 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1050 1530 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1500 0 0 {name=C7 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1470 0 0 {name=l229 sig_type=std_logic lab=NG0}
C {lab_pin.sym} 1200 1530 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {capa.sym} 1350 1500 0 0 {name=C8 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1350 1470 0 0 {name=l231 sig_type=std_logic lab=NG1}
C {lab_pin.sym} 1350 1530 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {capa.sym} 1500 1500 0 0 {name=C9 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1470 0 0 {name=l233 sig_type=std_logic lab=NG2}
C {lab_pin.sym} 1500 1530 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {capa.sym} 1650 1500 0 0 {name=C10 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 1470 0 0 {name=l235 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1650 1530 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1620 0 0 {name=C11 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1590 0 0 {name=l237 sig_type=std_logic lab=NV}
C {lab_pin.sym} 0 1650 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {capa.sym} 150 1620 0 0 {name=C12 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 150 1590 0 0 {name=l239 sig_type=std_logic lab=PD}
C {lab_pin.sym} 150 1650 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {capa.sym} 300 1620 0 0 {name=C13 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1590 0 0 {name=l241 sig_type=std_logic lab=PG0}
C {lab_pin.sym} 300 1650 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {capa.sym} 450 1620 0 0 {name=C14 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 1590 0 0 {name=l243 sig_type=std_logic lab=PG1}
C {lab_pin.sym} 450 1650 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1620 0 0 {name=C15 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1590 0 0 {name=l245 sig_type=std_logic lab=PG2}
C {lab_pin.sym} 600 1650 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {capa.sym} 750 1620 0 0 {name=C16 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 750 1590 0 0 {name=l247 sig_type=std_logic lab=PRESETB}
C {lab_pin.sym} 750 1650 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {capa.sym} 900 1620 0 0 {name=C17 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1590 0 0 {name=l249 sig_type=std_logic lab=PT}
C {lab_pin.sym} 900 1650 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {capa.sym} 1050 1620 0 0 {name=C18 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1050 1590 0 0 {name=l251 sig_type=std_logic lab=PV}
C {lab_pin.sym} 1050 1650 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1620 0 0 {name=C19 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1590 0 0 {name=l253 sig_type=std_logic lab=SA0}
C {lab_pin.sym} 1200 1650 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {capa.sym} 1350 1620 0 0 {name=C20 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1350 1590 0 0 {name=l255 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 1350 1650 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {capa.sym} 1500 1620 0 0 {name=C21 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1590 0 0 {name=l257 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 1500 1650 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {capa.sym} 1650 1620 0 0 {name=C22 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 1590 0 0 {name=l259 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 1650 1650 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1740 0 0 {name=C23 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1710 0 0 {name=l261 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 0 1770 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {capa.sym} 150 1740 0 0 {name=C24 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 150 1710 0 0 {name=l263 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 150 1770 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {capa.sym} 300 1740 0 0 {name=C25 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1710 0 0 {name=l265 sig_type=std_logic lab=SN}
C {lab_pin.sym} 300 1770 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {capa.sym} 450 1740 0 0 {name=C26 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 1710 0 0 {name=l267 sig_type=std_logic lab=SP}
C {lab_pin.sym} 450 1770 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1740 0 0 {name=C27 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1710 0 0 {name=l269 sig_type=std_logic lab=SXM}
C {lab_pin.sym} 600 1770 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {capa.sym} 750 1740 0 0 {name=C28 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 750 1710 0 0 {name=l271 sig_type=std_logic lab=TRIM0B}
C {lab_pin.sym} 750 1770 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {capa.sym} 900 1740 0 0 {name=C29 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1710 0 0 {name=l273 sig_type=std_logic lab=TRIM1B}
C {lab_pin.sym} 900 1770 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {capa.sym} 1050 1740 0 0 {name=C30 m=1 value="'0.15f*wscale*cspread'" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1050 1710 0 0 {name=l275 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 1050 1770 0 0 {name=l276 sig_type=std_logic lab=VSS}
