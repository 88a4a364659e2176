v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 90 0 0 {name=p4 lab=INN}
C {opin.sym} -400 120 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 150 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 180 0 0 {name=p7 lab=CLK}
C {ipin.sym} -400 210 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} -400 240 0 0 {name=p9 lab=TRIM2}
C {ipin.sym} -400 270 0 0 {name=p10 lab=TRIM1}
C {ipin.sym} -400 300 0 0 {name=p11 lab=TRIM0}
T {Bias core, beta multiplier with RB of 12 units} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=1u w=12.62u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=N1M}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M1S l=1u w=1.578u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=N1M}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M2 l=1u w=12.62u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 0 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 640 30 0 1 {name=l11 sig_type=std_logic lab=M2M}
C {lab_pin.sym} 640 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M2S l=1u w=1.578u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l13 sig_type=std_logic lab=M2M}
C {lab_pin.sym} 860 0 0 0 {name=l14 sig_type=std_logic lab=N1}
C {lab_pin.sym} 900 30 0 1 {name=l15 sig_type=std_logic lab=RB}
C {lab_pin.sym} 900 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 180 0 0 {name=MP1 l=1u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l17 sig_type=std_logic lab=N1}
C {lab_pin.sym} 80 180 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 120 150 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 180 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 180 0 0 {name=MP2 l=1u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 210 0 1 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 340 180 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 380 150 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 180 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 620 180 0 0 {name=RB0 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l25 sig_type=std_logic lab=RB}
C {lab_pin.sym} 620 210 0 1 {name=l26 sig_type=std_logic lab=RB1}
C {sg13g2_pr/rppd.sym} 880 180 0 0 {name=RB1 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 880 150 0 1 {name=l27 sig_type=std_logic lab=RB1}
C {lab_pin.sym} 880 210 0 1 {name=l28 sig_type=std_logic lab=RB2}
C {sg13g2_pr/rppd.sym} 100 360 0 0 {name=RB2 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 100 330 0 1 {name=l29 sig_type=std_logic lab=RB2}
C {lab_pin.sym} 100 390 0 1 {name=l30 sig_type=std_logic lab=RB3}
C {sg13g2_pr/rppd.sym} 360 360 0 0 {name=RB3 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 360 330 0 1 {name=l31 sig_type=std_logic lab=RB3}
C {lab_pin.sym} 360 390 0 1 {name=l32 sig_type=std_logic lab=RB4}
C {sg13g2_pr/rppd.sym} 620 360 0 0 {name=RB4 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l33 sig_type=std_logic lab=RB4}
C {lab_pin.sym} 620 390 0 1 {name=l34 sig_type=std_logic lab=RB5}
C {sg13g2_pr/rppd.sym} 880 360 0 0 {name=RB5 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 880 330 0 1 {name=l35 sig_type=std_logic lab=RB5}
C {lab_pin.sym} 880 390 0 1 {name=l36 sig_type=std_logic lab=RB6}
C {sg13g2_pr/rppd.sym} 100 540 0 0 {name=RB6 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 100 510 0 1 {name=l37 sig_type=std_logic lab=RB6}
C {lab_pin.sym} 100 570 0 1 {name=l38 sig_type=std_logic lab=RB7}
C {sg13g2_pr/rppd.sym} 360 540 0 0 {name=RB7 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 360 510 0 1 {name=l39 sig_type=std_logic lab=RB7}
C {lab_pin.sym} 360 570 0 1 {name=l40 sig_type=std_logic lab=RB8}
C {sg13g2_pr/rppd.sym} 620 540 0 0 {name=RB8 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 620 510 0 1 {name=l41 sig_type=std_logic lab=RB8}
C {lab_pin.sym} 620 570 0 1 {name=l42 sig_type=std_logic lab=RB9}
C {sg13g2_pr/rppd.sym} 880 540 0 0 {name=RB9 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 880 510 0 1 {name=l43 sig_type=std_logic lab=RB9}
C {lab_pin.sym} 880 570 0 1 {name=l44 sig_type=std_logic lab=RB10}
C {sg13g2_pr/rppd.sym} 100 720 0 0 {name=RB10 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 100 690 0 1 {name=l45 sig_type=std_logic lab=RB10}
C {lab_pin.sym} 100 750 0 1 {name=l46 sig_type=std_logic lab=RB11}
C {sg13g2_pr/rppd.sym} 360 720 0 0 {name=RB11 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 360 690 0 1 {name=l47 sig_type=std_logic lab=RB11}
C {lab_pin.sym} 360 750 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {Start-up} 1240 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 0 0 0 {name=MU1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 30 0 1 {name=l49 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1320 0 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -30 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l53 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1580 0 0 0 {name=l54 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1620 30 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 0 0 0 {name=MU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 1 {name=l57 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1840 0 0 0 {name=l58 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1880 30 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {Cascode bias} 2480 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 0 0 0 {name=MK1 l=1u w=12.62u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l61 sig_type=std_logic lab=PC}
C {lab_pin.sym} 2560 0 0 0 {name=l62 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2600 30 0 1 {name=l63 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 2600 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 0 0 0 {name=MK1S l=1u w=1.578u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -30 0 1 {name=l65 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 2820 0 0 0 {name=l66 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2860 30 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2860 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=MK2 l=4u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 30 0 1 {name=l69 sig_type=std_logic lab=PC}
C {lab_pin.sym} 3080 0 0 0 {name=l70 sig_type=std_logic lab=PC}
C {lab_pin.sym} 3120 -30 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 0 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {Trim and clock inverters} 3720 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 0 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3840 30 0 1 {name=l73 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 3800 0 0 0 {name=l74 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 3840 -30 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3840 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 0 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4100 -30 0 1 {name=l77 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 4060 0 0 0 {name=l78 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 4100 30 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 0 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4360 30 0 1 {name=l81 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 4320 0 0 0 {name=l82 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 4360 -30 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4360 0 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 1 {name=l85 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 4580 0 0 0 {name=l86 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 4620 30 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 180 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3840 210 0 1 {name=l89 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 3800 180 0 0 {name=l90 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 3840 150 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3840 180 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 180 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4100 150 0 1 {name=l93 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 4060 180 0 0 {name=l94 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 4100 210 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 180 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 180 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4360 210 0 1 {name=l97 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 4320 180 0 0 {name=l98 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 4360 150 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4360 180 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 180 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 150 0 1 {name=l101 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 4580 180 0 0 {name=l102 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 4620 210 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 180 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 360 0 0 {name=MCKP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3840 390 0 1 {name=l105 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 3800 360 0 0 {name=l106 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3840 330 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3840 360 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 360 0 0 {name=MCKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4100 330 0 1 {name=l109 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 4060 360 0 0 {name=l110 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 4100 390 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 360 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {Follower source P, trim legs and cascode} 4960 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5060 0 0 0 {name=MLP0 l=1u w=2u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5080 30 0 1 {name=l113 sig_type=std_logic lab=LSP}
C {lab_pin.sym} 5040 0 0 0 {name=l114 sig_type=std_logic lab=PB}
C {lab_pin.sym} 5080 -30 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5080 0 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5320 0 0 0 {name=MLP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5340 30 0 1 {name=l117 sig_type=std_logic lab=LP1}
C {lab_pin.sym} 5300 0 0 0 {name=l118 sig_type=std_logic lab=PB}
C {lab_pin.sym} 5340 -30 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5340 0 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 0 0 0 {name=MTP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5600 30 0 1 {name=l121 sig_type=std_logic lab=LSP}
C {lab_pin.sym} 5560 0 0 0 {name=l122 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 5600 -30 0 1 {name=l123 sig_type=std_logic lab=LP1}
C {lab_pin.sym} 5600 0 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5840 0 0 0 {name=MLP2 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5860 30 0 1 {name=l125 sig_type=std_logic lab=LP2}
C {lab_pin.sym} 5820 0 0 0 {name=l126 sig_type=std_logic lab=PB}
C {lab_pin.sym} 5860 -30 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5860 0 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5060 180 0 0 {name=MTP2 l=0.13u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5080 210 0 1 {name=l129 sig_type=std_logic lab=LSP}
C {lab_pin.sym} 5040 180 0 0 {name=l130 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 5080 150 0 1 {name=l131 sig_type=std_logic lab=LP2}
C {lab_pin.sym} 5080 180 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5320 180 0 0 {name=MLP3 l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5340 210 0 1 {name=l133 sig_type=std_logic lab=LP3}
C {lab_pin.sym} 5300 180 0 0 {name=l134 sig_type=std_logic lab=PB}
C {lab_pin.sym} 5340 150 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5340 180 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 180 0 0 {name=MTP3 l=0.13u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5600 210 0 1 {name=l137 sig_type=std_logic lab=LSP}
C {lab_pin.sym} 5560 180 0 0 {name=l138 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 5600 150 0 1 {name=l139 sig_type=std_logic lab=LP3}
C {lab_pin.sym} 5600 180 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5840 180 0 0 {name=MLP4 l=1u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5860 210 0 1 {name=l141 sig_type=std_logic lab=LP4}
C {lab_pin.sym} 5820 180 0 0 {name=l142 sig_type=std_logic lab=PB}
C {lab_pin.sym} 5860 150 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5860 180 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5060 360 0 0 {name=MTP4 l=0.13u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5080 390 0 1 {name=l145 sig_type=std_logic lab=LSP}
C {lab_pin.sym} 5040 360 0 0 {name=l146 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 5080 330 0 1 {name=l147 sig_type=std_logic lab=LP4}
C {lab_pin.sym} 5080 360 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5320 360 0 0 {name=MCP l=0.5u w=4u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5340 390 0 1 {name=l149 sig_type=std_logic lab=FP}
C {lab_pin.sym} 5300 360 0 0 {name=l150 sig_type=std_logic lab=PC}
C {lab_pin.sym} 5340 330 0 1 {name=l151 sig_type=std_logic lab=LSP}
C {lab_pin.sym} 5340 360 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {Follower P, shunt device, squarer device and level shift} 6200 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 0 0 0 {name=MFP l=1u w=10.89u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 1 {name=l153 sig_type=std_logic lab=FP}
C {lab_pin.sym} 6280 0 0 0 {name=l154 sig_type=std_logic lab=INP}
C {lab_pin.sym} 6320 30 0 1 {name=l155 sig_type=std_logic lab=XP}
C {lab_pin.sym} 6320 0 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6560 0 0 0 {name=MSP l=0.13u w=43.56u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6580 -30 0 1 {name=l157 sig_type=std_logic lab=XP}
C {lab_pin.sym} 6540 0 0 0 {name=l158 sig_type=std_logic lab=GP}
C {lab_pin.sym} 6580 30 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6580 0 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6820 0 0 0 {name=MA l=1u w=43.56u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6840 -30 0 1 {name=l161 sig_type=std_logic lab=DN}
C {lab_pin.sym} 6800 0 0 0 {name=l162 sig_type=std_logic lab=INP}
C {lab_pin.sym} 6840 30 0 1 {name=l163 sig_type=std_logic lab=XN}
C {lab_pin.sym} 6840 0 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7080 0 0 0 {name=MHP l=1u w=12.62u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7100 -30 0 1 {name=l165 sig_type=std_logic lab=GP}
C {lab_pin.sym} 7060 0 0 0 {name=l166 sig_type=std_logic lab=N1}
C {lab_pin.sym} 7100 30 0 1 {name=l167 sig_type=std_logic lab=HPM}
C {lab_pin.sym} 7100 0 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 180 0 0 {name=MHPS l=1u w=1.578u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 150 0 1 {name=l169 sig_type=std_logic lab=HPM}
C {lab_pin.sym} 6280 180 0 0 {name=l170 sig_type=std_logic lab=N1}
C {lab_pin.sym} 6320 210 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 180 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6560 180 0 0 {name=CFP model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6560 150 0 1 {name=l173 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 6560 210 0 1 {name=l174 sig_type=std_logic lab=GP}
C {sg13g2_pr/rppd.sym} 6820 180 0 0 {name=RHP0 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 6820 150 0 1 {name=l175 sig_type=std_logic lab=FP}
C {lab_pin.sym} 6820 210 0 1 {name=l176 sig_type=std_logic lab=HP1}
C {sg13g2_pr/rppd.sym} 7080 180 0 0 {name=RHP1 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 7080 150 0 1 {name=l177 sig_type=std_logic lab=HP1}
C {lab_pin.sym} 7080 210 0 1 {name=l178 sig_type=std_logic lab=HP2}
C {sg13g2_pr/rppd.sym} 6300 360 0 0 {name=RHP2 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 6300 330 0 1 {name=l179 sig_type=std_logic lab=HP2}
C {lab_pin.sym} 6300 390 0 1 {name=l180 sig_type=std_logic lab=HP3}
C {sg13g2_pr/rppd.sym} 6560 360 0 0 {name=RHP3 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 6560 330 0 1 {name=l181 sig_type=std_logic lab=HP3}
C {lab_pin.sym} 6560 390 0 1 {name=l182 sig_type=std_logic lab=GP}
T {Follower source N, trim legs and cascode} 7440 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7540 0 0 0 {name=MLN0 l=1u w=2u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7560 30 0 1 {name=l183 sig_type=std_logic lab=LSN}
C {lab_pin.sym} 7520 0 0 0 {name=l184 sig_type=std_logic lab=PB}
C {lab_pin.sym} 7560 -30 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7560 0 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 0 0 0 {name=MLN1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7820 30 0 1 {name=l187 sig_type=std_logic lab=LN1}
C {lab_pin.sym} 7780 0 0 0 {name=l188 sig_type=std_logic lab=PB}
C {lab_pin.sym} 7820 -30 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7820 0 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8060 0 0 0 {name=MTN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8080 30 0 1 {name=l191 sig_type=std_logic lab=LSN}
C {lab_pin.sym} 8040 0 0 0 {name=l192 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 8080 -30 0 1 {name=l193 sig_type=std_logic lab=LN1}
C {lab_pin.sym} 8080 0 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8320 0 0 0 {name=MLN2 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8340 30 0 1 {name=l195 sig_type=std_logic lab=LN2}
C {lab_pin.sym} 8300 0 0 0 {name=l196 sig_type=std_logic lab=PB}
C {lab_pin.sym} 8340 -30 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8340 0 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7540 180 0 0 {name=MTN2 l=0.13u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7560 210 0 1 {name=l199 sig_type=std_logic lab=LSN}
C {lab_pin.sym} 7520 180 0 0 {name=l200 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 7560 150 0 1 {name=l201 sig_type=std_logic lab=LN2}
C {lab_pin.sym} 7560 180 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 180 0 0 {name=MLN3 l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7820 210 0 1 {name=l203 sig_type=std_logic lab=LN3}
C {lab_pin.sym} 7780 180 0 0 {name=l204 sig_type=std_logic lab=PB}
C {lab_pin.sym} 7820 150 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7820 180 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8060 180 0 0 {name=MTN3 l=0.13u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8080 210 0 1 {name=l207 sig_type=std_logic lab=LSN}
C {lab_pin.sym} 8040 180 0 0 {name=l208 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 8080 150 0 1 {name=l209 sig_type=std_logic lab=LN3}
C {lab_pin.sym} 8080 180 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8320 180 0 0 {name=MLN4 l=1u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8340 210 0 1 {name=l211 sig_type=std_logic lab=LN4}
C {lab_pin.sym} 8300 180 0 0 {name=l212 sig_type=std_logic lab=PB}
C {lab_pin.sym} 8340 150 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8340 180 0 1 {name=l214 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7540 360 0 0 {name=MTN4 l=0.13u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7560 390 0 1 {name=l215 sig_type=std_logic lab=LSN}
C {lab_pin.sym} 7520 360 0 0 {name=l216 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 7560 330 0 1 {name=l217 sig_type=std_logic lab=LN4}
C {lab_pin.sym} 7560 360 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 360 0 0 {name=MCN l=0.5u w=4u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7820 390 0 1 {name=l219 sig_type=std_logic lab=FN}
C {lab_pin.sym} 7780 360 0 0 {name=l220 sig_type=std_logic lab=PC}
C {lab_pin.sym} 7820 330 0 1 {name=l221 sig_type=std_logic lab=LSN}
C {lab_pin.sym} 7820 360 0 1 {name=l222 sig_type=std_logic lab=VDD}
T {Follower N, shunt device, squarer device and level shift} 8680 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8780 0 0 0 {name=MFN l=1u w=10.89u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8800 -30 0 1 {name=l223 sig_type=std_logic lab=FN}
C {lab_pin.sym} 8760 0 0 0 {name=l224 sig_type=std_logic lab=INN}
C {lab_pin.sym} 8800 30 0 1 {name=l225 sig_type=std_logic lab=XN}
C {lab_pin.sym} 8800 0 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 9040 0 0 0 {name=MSN l=0.13u w=43.56u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9060 -30 0 1 {name=l227 sig_type=std_logic lab=XN}
C {lab_pin.sym} 9020 0 0 0 {name=l228 sig_type=std_logic lab=GN}
C {lab_pin.sym} 9060 30 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9060 0 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 9300 0 0 0 {name=MB l=1u w=43.56u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9320 -30 0 1 {name=l231 sig_type=std_logic lab=DP}
C {lab_pin.sym} 9280 0 0 0 {name=l232 sig_type=std_logic lab=INN}
C {lab_pin.sym} 9320 30 0 1 {name=l233 sig_type=std_logic lab=XP}
C {lab_pin.sym} 9320 0 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 9560 0 0 0 {name=MHN l=1u w=12.62u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9580 -30 0 1 {name=l235 sig_type=std_logic lab=GN}
C {lab_pin.sym} 9540 0 0 0 {name=l236 sig_type=std_logic lab=N1}
C {lab_pin.sym} 9580 30 0 1 {name=l237 sig_type=std_logic lab=HNM}
C {lab_pin.sym} 9580 0 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8780 180 0 0 {name=MHNS l=1u w=1.578u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8800 150 0 1 {name=l239 sig_type=std_logic lab=HNM}
C {lab_pin.sym} 8760 180 0 0 {name=l240 sig_type=std_logic lab=N1}
C {lab_pin.sym} 8800 210 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8800 180 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 9040 180 0 0 {name=CFN model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9040 150 0 1 {name=l243 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 9040 210 0 1 {name=l244 sig_type=std_logic lab=GN}
C {sg13g2_pr/rppd.sym} 9300 180 0 0 {name=RHN0 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 9300 150 0 1 {name=l245 sig_type=std_logic lab=FN}
C {lab_pin.sym} 9300 210 0 1 {name=l246 sig_type=std_logic lab=HN1}
C {sg13g2_pr/rppd.sym} 9560 180 0 0 {name=RHN1 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 9560 150 0 1 {name=l247 sig_type=std_logic lab=HN1}
C {lab_pin.sym} 9560 210 0 1 {name=l248 sig_type=std_logic lab=HN2}
C {sg13g2_pr/rppd.sym} 8780 360 0 0 {name=RHN2 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 8780 330 0 1 {name=l249 sig_type=std_logic lab=HN2}
C {lab_pin.sym} 8780 390 0 1 {name=l250 sig_type=std_logic lab=HN3}
C {sg13g2_pr/rppd.sym} 9040 360 0 0 {name=RHN3 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 9040 330 0 1 {name=l251 sig_type=std_logic lab=HN3}
C {lab_pin.sym} 9040 390 0 1 {name=l252 sig_type=std_logic lab=GN}
T {Load P, drain switch and its bootstrapped gate drive} 9920 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10020 0 0 0 {name=MWP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10040 -30 0 1 {name=l253 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 10000 0 0 0 {name=l254 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 10040 30 0 1 {name=l255 sig_type=std_logic lab=DP}
C {lab_pin.sym} 10040 0 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 10280 0 0 0 {name=CBP model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 10280 -30 0 1 {name=l257 sig_type=std_logic lab=TPP}
C {lab_pin.sym} 10280 30 0 1 {name=l258 sig_type=std_logic lab=BTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 10540 0 0 0 {name=MBCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10560 30 0 1 {name=l259 sig_type=std_logic lab=TPP}
C {lab_pin.sym} 10520 0 0 0 {name=l260 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 10560 -30 0 1 {name=l261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10560 0 0 1 {name=l262 sig_type=std_logic lab=TPP}
C {sg13g2_pr/sg13_lv_pmos.sym} 10800 0 0 0 {name=MBGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10820 30 0 1 {name=l263 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 10780 0 0 0 {name=l264 sig_type=std_logic lab=HGP}
C {lab_pin.sym} 10820 -30 0 1 {name=l265 sig_type=std_logic lab=TPP}
C {lab_pin.sym} 10820 0 0 1 {name=l266 sig_type=std_logic lab=TPP}
C {sg13g2_pr/sg13_lv_nmos.sym} 10020 180 0 0 {name=MBHP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10040 150 0 1 {name=l267 sig_type=std_logic lab=HGP}
C {lab_pin.sym} 10000 180 0 0 {name=l268 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 10040 210 0 1 {name=l269 sig_type=std_logic lab=BTP}
C {lab_pin.sym} 10040 180 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10280 180 0 0 {name=MBIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10300 150 0 1 {name=l271 sig_type=std_logic lab=HGP}
C {lab_pin.sym} 10260 180 0 0 {name=l272 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 10300 210 0 1 {name=l273 sig_type=std_logic lab=BTP}
C {lab_pin.sym} 10300 180 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10540 180 0 0 {name=MBJP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10560 210 0 1 {name=l275 sig_type=std_logic lab=HGP}
C {lab_pin.sym} 10520 180 0 0 {name=l276 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 10560 150 0 1 {name=l277 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10560 180 0 1 {name=l278 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 10800 180 0 0 {name=MBKP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10820 150 0 1 {name=l279 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 10780 180 0 0 {name=l280 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10820 210 0 1 {name=l281 sig_type=std_logic lab=KMP}
C {lab_pin.sym} 10820 180 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10020 360 0 0 {name=MBLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10040 330 0 1 {name=l283 sig_type=std_logic lab=KMP}
C {lab_pin.sym} 10000 360 0 0 {name=l284 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 10040 390 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10040 360 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10280 360 0 0 {name=MBBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10300 330 0 1 {name=l287 sig_type=std_logic lab=BTP}
C {lab_pin.sym} 10260 360 0 0 {name=l288 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 10300 390 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10300 360 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10540 360 0 0 {name=MBTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10560 330 0 1 {name=l291 sig_type=std_logic lab=BTP}
C {lab_pin.sym} 10520 360 0 0 {name=l292 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 10560 390 0 1 {name=l293 sig_type=std_logic lab=DP}
C {lab_pin.sym} 10560 360 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 10800 360 0 0 {name=RLP1 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 10800 330 0 1 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10800 390 0 1 {name=l296 sig_type=std_logic lab=RP}
C {sg13g2_pr/rppd.sym} 10020 540 0 0 {name=RLP2 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 10020 510 0 1 {name=l297 sig_type=std_logic lab=RP}
C {lab_pin.sym} 10020 570 0 1 {name=l298 sig_type=std_logic lab=OUTP}
T {Load N, drain switch and its bootstrapped gate drive} 11160 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11260 0 0 0 {name=MWN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11280 -30 0 1 {name=l299 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 11240 0 0 0 {name=l300 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 11280 30 0 1 {name=l301 sig_type=std_logic lab=DN}
C {lab_pin.sym} 11280 0 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 11520 0 0 0 {name=CBN model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 11520 -30 0 1 {name=l303 sig_type=std_logic lab=TPN}
C {lab_pin.sym} 11520 30 0 1 {name=l304 sig_type=std_logic lab=BTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 11780 0 0 0 {name=MBCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11800 30 0 1 {name=l305 sig_type=std_logic lab=TPN}
C {lab_pin.sym} 11760 0 0 0 {name=l306 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 11800 -30 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11800 0 0 1 {name=l308 sig_type=std_logic lab=TPN}
C {sg13g2_pr/sg13_lv_pmos.sym} 12040 0 0 0 {name=MBGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 12060 30 0 1 {name=l309 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 12020 0 0 0 {name=l310 sig_type=std_logic lab=HGN}
C {lab_pin.sym} 12060 -30 0 1 {name=l311 sig_type=std_logic lab=TPN}
C {lab_pin.sym} 12060 0 0 1 {name=l312 sig_type=std_logic lab=TPN}
C {sg13g2_pr/sg13_lv_nmos.sym} 11260 180 0 0 {name=MBHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11280 150 0 1 {name=l313 sig_type=std_logic lab=HGN}
C {lab_pin.sym} 11240 180 0 0 {name=l314 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 11280 210 0 1 {name=l315 sig_type=std_logic lab=BTN}
C {lab_pin.sym} 11280 180 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 11520 180 0 0 {name=MBIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11540 150 0 1 {name=l317 sig_type=std_logic lab=HGN}
C {lab_pin.sym} 11500 180 0 0 {name=l318 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 11540 210 0 1 {name=l319 sig_type=std_logic lab=BTN}
C {lab_pin.sym} 11540 180 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 11780 180 0 0 {name=MBJN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11800 210 0 1 {name=l321 sig_type=std_logic lab=HGN}
C {lab_pin.sym} 11760 180 0 0 {name=l322 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 11800 150 0 1 {name=l323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 11800 180 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 12040 180 0 0 {name=MBKN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 12060 150 0 1 {name=l325 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 12020 180 0 0 {name=l326 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 12060 210 0 1 {name=l327 sig_type=std_logic lab=KMN}
C {lab_pin.sym} 12060 180 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 11260 360 0 0 {name=MBLN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11280 330 0 1 {name=l329 sig_type=std_logic lab=KMN}
C {lab_pin.sym} 11240 360 0 0 {name=l330 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 11280 390 0 1 {name=l331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 11280 360 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 11520 360 0 0 {name=MBBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11540 330 0 1 {name=l333 sig_type=std_logic lab=BTN}
C {lab_pin.sym} 11500 360 0 0 {name=l334 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 11540 390 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 11540 360 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 11780 360 0 0 {name=MBTN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11800 330 0 1 {name=l337 sig_type=std_logic lab=BTN}
C {lab_pin.sym} 11760 360 0 0 {name=l338 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 11800 390 0 1 {name=l339 sig_type=std_logic lab=DN}
C {lab_pin.sym} 11800 360 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 12040 360 0 0 {name=RLN1 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 12040 330 0 1 {name=l341 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 12040 390 0 1 {name=l342 sig_type=std_logic lab=RN}
C {sg13g2_pr/rppd.sym} 11260 540 0 0 {name=RLN2 w=2e-6 l=4e-6 m=1 b=0 model=rppd body=VSS value=553.44 spiceprefix=X}
C {lab_pin.sym} 11260 510 0 1 {name=l343 sig_type=std_logic lab=RN}
C {lab_pin.sym} 11260 570 0 1 {name=l344 sig_type=std_logic lab=OUTN}
