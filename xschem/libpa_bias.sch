v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Libpa mode-steering bias} -400 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -380 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -410 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -380 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -380 -350 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -380 -320 0 0 {name=p5 lab=MODE}
C {devices/opin.sym} -380 -290 0 0 {name=p6 lab=VBDH}
C {devices/opin.sym} -380 -260 0 0 {name=p7 lab=VBDL}
C {devices/opin.sym} -380 -230 0 0 {name=p8 lab=GHP_P}
C {devices/opin.sym} -380 -200 0 0 {name=p9 lab=GHP_N}
C {devices/opin.sym} -380 -170 0 0 {name=p10 lab=GLP_P}
C {devices/opin.sym} -380 -140 0 0 {name=p11 lab=GLP_N}
C {devices/opin.sym} -380 -110 0 0 {name=p12 lab=CGH}
C {devices/ipin.sym} -380 -80 0 0 {name=p13 lab=LPP}
C {devices/ipin.sym} -380 -50 0 0 {name=p14 lab=LPN}
T {EN and MODE buffers} 0 -520 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 0 {name=MI0P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l1 lab=ENB}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l4 lab=VDD}
T {EN inverted, sees the whole supply} 60 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 -320 0 0 {name=MI0N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l8 lab=VSS}
T {inverter pull-down, sees the whole supply} 60 -360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -420 0 0 {name=MI1P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l9 lab=ENA}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l12 lab=VDD}
T {EN buffered, sees the whole supply} 360 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 -320 0 0 {name=MI1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l13 lab=ENA}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l16 lab=VSS}
T {inverter pull-down, sees the whole supply} 360 -360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 -420 0 0 {name=MI2P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l17 lab=MODEB}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l18 lab=MODE}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l20 lab=VDD}
T {MODE inverted, sees the whole supply} 660 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 -320 0 0 {name=MI2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l21 lab=MODEB}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l22 lab=MODE}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l24 lab=VSS}
T {inverter pull-down, sees the whole supply} 660 -360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 -420 0 0 {name=MI3P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l25 lab=MODEA}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l26 lab=MODEB}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l28 lab=VDD}
T {MODE buffered, sees the whole supply} 960 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 900 -320 0 0 {name=MI3N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l29 lab=MODEA}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l30 lab=MODEB}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l32 lab=VSS}
T {inverter pull-down, sees the whole supply} 960 -360 0 0 0.2 0.2 {}
T {IREF mirror, 25 uA units} 0 -170 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=MR0 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l33 lab=IREF}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l34 lab=IREF}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l36 lab=VSS}
T {IREF diode, two units for 50 uA} 60 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 -60 0 0 {name=MRH l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l37 lab=PH}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l38 lab=IREF}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l40 lab=VSS}
T {HP group feed} 360 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 -60 0 0 {name=MRL l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l41 lab=PL}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l42 lab=IREF}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l44 lab=VSS}
T {LP group feed} 660 -100 0 0 0.2 0.2 {}

T {Group mirrors, switched off by the pull-ups} 0 90 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPH l=0.6u w=60u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l53 lab=PH}
C {devices/lab_pin.sym} -20 200 0 0 {name=l54 lab=PH}
C {devices/lab_pin.sym} 20 170 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l56 lab=VDD}
T {HP group diode} 60 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MPHG l=0.6u w=150u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l57 lab=XHG}
C {devices/lab_pin.sym} 280 200 0 0 {name=l58 lab=PH}
C {devices/lab_pin.sym} 320 170 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 320 200 0 1 {name=l60 lab=VDD}
T {5 units, 125 uA} 360 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPHD l=0.6u w=180u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l61 lab=GHD}
C {devices/lab_pin.sym} 580 200 0 0 {name=l62 lab=PH}
C {devices/lab_pin.sym} 620 170 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 620 200 0 1 {name=l64 lab=VDD}
T {6 units, 150 uA} 660 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MUH0 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l65 lab=PH}
C {devices/lab_pin.sym} 880 200 0 0 {name=l66 lab=ENA}
C {devices/lab_pin.sym} 920 170 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l68 lab=VDD}
T {takes the feed current when ENA is low} 960 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MUH1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l69 lab=PH}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l70 lab=MODEA}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l72 lab=VDD}
T {takes the feed current when MODEA is low} 1260 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=MPL l=0.6u w=60u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l73 lab=PL}
C {devices/lab_pin.sym} -20 420 0 0 {name=l74 lab=PL}
C {devices/lab_pin.sym} 20 390 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 20 420 0 1 {name=l76 lab=VDD}
T {LP group diode} 60 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 420 0 0 {name=MPLG l=0.6u w=60u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 1 {name=l77 lab=XLG}
C {devices/lab_pin.sym} 280 420 0 0 {name=l78 lab=PL}
C {devices/lab_pin.sym} 320 390 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 320 420 0 1 {name=l80 lab=VDD}
T {2 units, 50 uA} 360 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 420 0 0 {name=MPLD l=0.6u w=60u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 1 {name=l81 lab=GLD}
C {devices/lab_pin.sym} 580 420 0 0 {name=l82 lab=PL}
C {devices/lab_pin.sym} 620 390 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 620 420 0 1 {name=l84 lab=VDD}
T {2 units, 50 uA} 660 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 420 0 0 {name=MUL0 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 1 {name=l85 lab=PL}
C {devices/lab_pin.sym} 880 420 0 0 {name=l86 lab=ENA}
C {devices/lab_pin.sym} 920 390 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 920 420 0 1 {name=l88 lab=VDD}
T {takes the feed current when ENA is low} 960 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 420 0 0 {name=MUL1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l89 lab=PL}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l90 lab=MODEB}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l92 lab=VDD}
T {takes the feed current when MODEB is low} 1260 380 0 0 0.2 0.2 {}
T {Replicas, cascode gates as on their pairs} 0 660 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=MCHG l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=l93 lab=XHG}
C {devices/lab_pin.sym} -20 760 0 0 {name=l94 lab=CGH}
C {devices/lab_pin.sym} 20 790 0 1 {name=l95 lab=DHG}
C {devices/lab_pin.sym} 20 760 0 1 {name=l96 lab=VSS}
T {1/40 of the HP CG, its gate on the limited line like the pair's} 60 720 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MRHG l=0.13u w=25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l97 lab=DHG}
C {devices/lab_pin.sym} -20 880 0 0 {name=l98 lab=GHG}
C {devices/lab_pin.sym} 20 910 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l100 lab=VSS}
T {25 um, 1/24 of the HP CS, so the pair idles near 5.3 mA} 60 840 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 250 820 0 0 {name=RSHG w=1e-6 l=34.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 790 0 0 {name=l101 lab=XHG}
C {devices/lab_pin.sym} 250 850 0 0 {name=l102 lab=GHG}
T {9 kOhm level shift keeps the cascode saturated} 290 810 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 960 0 0 {name=MSHG l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 930 0 1 {name=l45 lab=GHG}
C {devices/lab_pin.sym} 230 960 0 0 {name=l46 lab=GHG}
C {devices/lab_pin.sym} 270 990 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 270 960 0 1 {name=l48 lab=VSS}
T {level-shift sink, 45 uA of the 125 uA feed} 310 920 0 0 0.2 0.2 {}
T {A diode for the same reason as MSLG.} 310 990 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 450 820 0 0 {name=CXHG w=18e-6 l=18e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 450 790 0 0 {name=l103 lab=XHG}
C {devices/lab_pin.sym} 450 850 0 0 {name=l104 lab=VSS}
T {loop compensation} 490 810 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 760 0 0 {name=MCLG l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 730 0 1 {name=l105 lab=XLG}
C {devices/lab_pin.sym} 680 760 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 720 790 0 1 {name=l107 lab=DLG}
C {devices/lab_pin.sym} 720 760 0 1 {name=l108 lab=VSS}
T {1/10 of the LP CG} 760 720 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=MRLG l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 850 0 1 {name=l109 lab=DLG}
C {devices/lab_pin.sym} 680 880 0 0 {name=l110 lab=GLG}
C {devices/lab_pin.sym} 720 910 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 720 880 0 1 {name=l112 lab=VSS}
T {12 um, 31 uA of the 50 uA feed; the LP pair idles near 0.75 mA} 760 840 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 950 820 0 0 {name=RSLG w=1e-6 l=72.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 950 790 0 0 {name=l113 lab=XLG}
C {devices/lab_pin.sym} 950 850 0 0 {name=l114 lab=GLG}
T {19 kOhm level shift} 990 810 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 950 960 0 0 {name=MSLG l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 970 930 0 1 {name=l49 lab=GLG}
C {devices/lab_pin.sym} 930 960 0 0 {name=l50 lab=GLG}
C {devices/lab_pin.sym} 970 990 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 970 960 0 1 {name=l52 lab=VSS}
T {level-shift sink, 19 uA of the 50 uA feed} 1010 920 0 0 0.2 0.2 {}
T {A diode rather than a mirror, so it takes almost nothing while the line is still low and the whole 50 uA charges the line. A fixed 25 uA sink leaves the line only 5 to 20 uA at 1.35 V, where XLG runs out of PMOS headroom.} 1010 990 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1150 820 0 0 {name=CXLG w=18e-6 l=18e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1150 790 0 0 {name=l115 lab=XLG}
C {devices/lab_pin.sym} 1150 850 0 0 {name=l116 lab=VSS}
T {loop compensation} 1190 810 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 760 0 0 {name=MCHD l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l117 lab=GHD}
C {devices/lab_pin.sym} 1380 760 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 1420 790 0 1 {name=l119 lab=DHD}
C {devices/lab_pin.sym} 1420 760 0 1 {name=l120 lab=VSS}
T {puts the replica drain near the driver drain} 1460 720 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 880 0 0 {name=MRHD l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 850 0 1 {name=l121 lab=DHD}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l122 lab=GHD}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1420 880 0 1 {name=l124 lab=VSS}
T {1/72 of the HP driver, 150 uA} 1460 840 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2000 760 0 0 {name=MCLD l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l125 lab=GLD}
C {devices/lab_pin.sym} 1980 760 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 2020 790 0 1 {name=l127 lab=DLD}
C {devices/lab_pin.sym} 2020 760 0 1 {name=l128 lab=VSS}
T {puts the replica drain near the driver drain} 2060 720 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2000 880 0 0 {name=MRLD l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l129 lab=DLD}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l130 lab=GLD}
C {devices/lab_pin.sym} 2020 910 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2020 880 0 1 {name=l132 lab=VSS}
T {1/25 of the LP driver, 50 uA} 2060 840 0 0 0.2 0.2 {}
T {Line pull-downs} 0 1010 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MDHG0 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l133 lab=GHG}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l134 lab=ENB}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l136 lab=VSS}
T {holds GHG low when ENB is high, 8 um to empty the HP gate lines} 60 1060 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1220 0 0 {name=MDHG1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l137 lab=GHG}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l138 lab=MODEB}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l140 lab=VSS}
T {holds GHG low when MODEB is high, 8 um to empty the HP gate lines} 60 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 1100 0 0 {name=MDHD0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l141 lab=GHD}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l142 lab=ENB}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l144 lab=VSS}
T {holds GHD low when ENB is high} 360 1060 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 1220 0 0 {name=MDHD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1190 0 1 {name=l145 lab=GHD}
C {devices/lab_pin.sym} 280 1220 0 0 {name=l146 lab=MODEB}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 320 1220 0 1 {name=l148 lab=VSS}
T {holds GHD low when MODEB is high} 360 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=MDLG0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l149 lab=GLG}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l150 lab=ENB}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l152 lab=VSS}
T {holds GLG low when ENB is high} 660 1060 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 1220 0 0 {name=MDLG1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1190 0 1 {name=l153 lab=GLG}
C {devices/lab_pin.sym} 580 1220 0 0 {name=l154 lab=MODEA}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l156 lab=VSS}
T {holds GLG low when MODEA is high} 660 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 900 1100 0 0 {name=MDLD0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l157 lab=GLD}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l158 lab=ENB}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l160 lab=VSS}
T {holds GLD low when ENB is high} 960 1060 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 900 1220 0 0 {name=MDLD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1190 0 1 {name=l161 lab=GLD}
C {devices/lab_pin.sym} 880 1220 0 0 {name=l162 lab=MODEA}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l164 lab=VSS}
T {holds GLD low when MODEA is high} 960 1180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1100 0 0 {name=MDREF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l177 lab=IREF}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l178 lab=ENB}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l180 lab=VSS}
T {sinks IREF when ENB is high, 4 um for under 0.1 V at 50 uA} 1260 1060 0 0 0.2 0.2 {}
T {With the mirror gates low the feeds stop, instead of flowing from VDD through MUH0 and MUL0.} 1260 1140 0 0 0.2 0.2 {}
T {Line resistors} 0 1370 0 0 0.3 0.3 {}

C {sg13g2_pr/rppd.sym} 0 1460 0 0 {name=RHP w=1e-6 l=15.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l165 lab=GHG}
C {devices/lab_pin.sym} 0 1490 0 0 {name=l166 lab=GHP_P}
T {4 kOhm} 40 1450 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 300 1460 0 0 {name=RHN w=1e-6 l=15.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l167 lab=GHG}
C {devices/lab_pin.sym} 300 1490 0 0 {name=l168 lab=GHP_N}
T {4 kOhm} 340 1450 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 600 1460 0 0 {name=RLP w=1e-6 l=15.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l169 lab=GLG}
C {devices/lab_pin.sym} 600 1490 0 0 {name=l170 lab=GLP_P}
T {4 kOhm} 640 1450 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 900 1460 0 0 {name=RLN w=1e-6 l=15.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l171 lab=GLG}
C {devices/lab_pin.sym} 900 1490 0 0 {name=l172 lab=GLP_N}
T {4 kOhm} 940 1450 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1200 1460 0 0 {name=RBH w=1e-6 l=3.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l173 lab=GHD}
C {devices/lab_pin.sym} 1200 1490 0 0 {name=l174 lab=VBDH}
T {1 kOhm} 1240 1450 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1500 1460 0 0 {name=RBL w=1e-6 l=3.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l175 lab=GLD}
C {devices/lab_pin.sym} 1500 1490 0 0 {name=l176 lab=VBDL}
T {1 kOhm} 1540 1450 0 0 0.2 0.2 {}

T {HP cascode gate knee} 0 1560 0 0 0.3 0.3 {}
T {CGH follows VDD up to a knee and then falls as VDD rises, so that a step of the drive at 1.65 V cannot take the off LP CG past its rating before the limiter below acts. Above the knee the current through RGSA and RGSB exceeds what MGS sinks, and MGO sinks 16 times the excess through RGX. MGS takes a PTAT current, so the knee voltage is VT times a resistor ratio plus the VGS of MGD. It sits near 1.40 V at ss and -20 C, so the 1.35 V corners keep their whole CG drive, and lower at ff, where the stage is strongest. Below the knee MGD carries nothing and CGH sits at VDD less the few mV that MGE drops. When disabled, MGE opens and MGP holds CGH at 0 V. An enable then brings the CG gates up from below, and a disable stops the HP stage at once, so neither edge lets the HP stage swing with its CG gates at VDD.} 0 1590 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=MGE l=0.4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l177 lab=CGT}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l178 lab=ENB}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l180 lab=VDD}
T {feeds the sense path and RGX while enabled, about 150 ohm} 60 1660 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 300 1700 0 0 {name=RGSA w=1e-6 l=57.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1670 0 0 {name=l181 lab=CGT}
C {devices/lab_pin.sym} 300 1730 0 0 {name=l182 lab=CGM}
T {RGSA and RGSB, 30 kOhm in two halves to keep the bias row low, set the knee with MGS} 340 1690 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 300 1800 0 0 {name=RGSB w=1e-6 l=57.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l197 lab=CGM}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l198 lab=CGN}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 1820 0 0 {name=MGS l=4u w=61.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l183 lab=CGN}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l184 lab=PTN}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l186 lab=VSS}
T {7.65 PTAT units, 27 uA at -20 C, so the knee is a resistor ratio times VT plus the VGS of MGD} 660 1780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 900 1820 0 0 {name=MGD l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l187 lab=CGN}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l188 lab=CGN}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l190 lab=VSS}
T {takes the excess} 960 1780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1820 0 0 {name=MGO l=2u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l191 lab=CGH}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l192 lab=CGN}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l194 lab=VSS}
T {16 fingers of MGD. 16 RGX is 3.9 times the sense resistance, so CGH falls as VDD rises past the knee (1.26 V at 1.65 V, ff, -20 C).} 1260 1780 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1500 1700 0 0 {name=RGX w=1e-6 l=28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1670 0 0 {name=l195 lab=CGT}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l196 lab=CGH}
T {7.3 kOhm, so the knee is steep enough to leave 1.35 V alone and still pull 1.65 V down to 1.24 V at ff} 1540 1690 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1820 0 0 {name=MGP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l199 lab=CGH}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l200 lab=ENB}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l202 lab=VSS}
T {empties the 13.5 pF of CG gates and bypass in about 20 ns} 1860 1780 0 0 0.2 0.2 {}

T {HP cascode gate limiter} 0 2000 0 0 0.3 0.3 {}

T {The limiter holds the drain-source voltage of the off LP cascode, the outer-tap peak less the off LP cascode node, near 2.8 V. Each tap reaches a peak follower through a capacitive divider, and a matched follower sits on a replica of the cascode node plus a fraction of its gate drive. When the peak follower rises above the matched one, the LV PMOS pair steers its tail into MND and MGX sinks CGH through RGX. The divider bias LG sits a VBE fraction and a PTAT drop below VDD, so the trip point stays flat over process, temperature and the resistor corners.} 0 2030 0 0 0.2 0.2 {}
T {PTAT current, VT ln 8 over RPT, from 4 against 32 units} 0 2190 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 2280 0 0 {name=MPT2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l300 lab=PTX}
C {devices/lab_pin.sym} -20 2280 0 0 {name=l301 lab=PTX}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l302 lab=VDD}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l303 lab=VDD}
T {mirror diode, L = 2 um to match} 40 2240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 2280 0 0 {name=MPT1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2310 0 1 {name=l304 lab=PTB}
C {devices/lab_pin.sym} 280 2280 0 0 {name=l305 lab=PTX}
C {devices/lab_pin.sym} 320 2250 0 1 {name=l306 lab=VDD}
C {devices/lab_pin.sym} 320 2280 0 1 {name=l307 lab=VDD}
T {matches MPT2} 340 2240 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 600 2280 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 620 2250 0 1 {name=l308 lab=PTB}
C {devices/lab_pin.sym} 580 2280 0 0 {name=l309 lab=PTB}
C {devices/lab_pin.sym} 620 2310 0 1 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 620 2280 0 1 {name=l311 lab=VSS}
T {four units in two pairs about the centre of the 4x9 group, drawn apart: one npn13G2 has 10% area mismatch, which gave the PTAT current 5% sigma with a single unit} 640 2240 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 900 2280 0 0 {name=QT2A model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 920 2250 0 1 {name=l312 lab=PTX}
C {devices/lab_pin.sym} 880 2280 0 0 {name=l313 lab=PTB}
C {devices/lab_pin.sym} 920 2310 0 1 {name=l314 lab=PTE}
C {devices/lab_pin.sym} 920 2280 0 1 {name=l315 lab=VSS}
T {each four units, 32 around QT1} 940 2240 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 1200 2280 0 0 {name=QT2B model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1220 2250 0 1 {name=l316 lab=PTX}
C {devices/lab_pin.sym} 1180 2280 0 0 {name=l317 lab=PTB}
C {devices/lab_pin.sym} 1220 2310 0 1 {name=l318 lab=PTE}
C {devices/lab_pin.sym} 1220 2280 0 1 {name=l319 lab=VSS}

C {sg13g2_pr/npn13G2.sym} 1500 2280 0 0 {name=QT2C model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1520 2250 0 1 {name=l320 lab=PTX}
C {devices/lab_pin.sym} 1480 2280 0 0 {name=l321 lab=PTB}
C {devices/lab_pin.sym} 1520 2310 0 1 {name=l322 lab=PTE}
C {devices/lab_pin.sym} 1520 2280 0 1 {name=l323 lab=VSS}

C {sg13g2_pr/npn13G2.sym} 0 2410 0 0 {name=QT2D model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 20 2380 0 1 {name=l324 lab=PTX}
C {devices/lab_pin.sym} -20 2410 0 0 {name=l325 lab=PTB}
C {devices/lab_pin.sym} 20 2440 0 1 {name=l326 lab=PTE}
C {devices/lab_pin.sym} 20 2410 0 1 {name=l327 lab=VSS}

C {sg13g2_pr/npn13G2.sym} 300 2410 0 0 {name=QT2E model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 320 2380 0 1 {name=l328 lab=PTX}
C {devices/lab_pin.sym} 280 2410 0 0 {name=l329 lab=PTB}
C {devices/lab_pin.sym} 320 2440 0 1 {name=l330 lab=PTE}
C {devices/lab_pin.sym} 320 2410 0 1 {name=l331 lab=VSS}

C {sg13g2_pr/npn13G2.sym} 600 2410 0 0 {name=QT2F model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 620 2380 0 1 {name=l332 lab=PTX}
C {devices/lab_pin.sym} 580 2410 0 0 {name=l333 lab=PTB}
C {devices/lab_pin.sym} 620 2440 0 1 {name=l334 lab=PTE}
C {devices/lab_pin.sym} 620 2410 0 1 {name=l335 lab=VSS}

C {sg13g2_pr/npn13G2.sym} 900 2410 0 0 {name=QT2G model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 920 2380 0 1 {name=l336 lab=PTX}
C {devices/lab_pin.sym} 880 2410 0 0 {name=l337 lab=PTB}
C {devices/lab_pin.sym} 920 2440 0 1 {name=l338 lab=PTE}
C {devices/lab_pin.sym} 920 2410 0 1 {name=l339 lab=VSS}

C {sg13g2_pr/npn13G2.sym} 1200 2410 0 0 {name=QT2H model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1220 2380 0 1 {name=l340 lab=PTX}
C {devices/lab_pin.sym} 1180 2410 0 0 {name=l341 lab=PTB}
C {devices/lab_pin.sym} 1220 2440 0 1 {name=l342 lab=PTE}
C {devices/lab_pin.sym} 1220 2410 0 1 {name=l343 lab=VSS}

C {sg13g2_pr/rppd.sym} 1500 2410 0 0 {name=RPT w=1e-6 l=51.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 2380 0 0 {name=l344 lab=PTE}
C {devices/lab_pin.sym} 1500 2440 0 0 {name=l345 lab=VSS}
T {13.4 kOhm, 3.9 uA at 27 C} 1540 2370 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 2540 0 0 {name=MSP l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l346 lab=PTS}
C {devices/lab_pin.sym} -20 2540 0 0 {name=l347 lab=PTX}
C {devices/lab_pin.sym} 20 2510 0 1 {name=l348 lab=VDD}
C {devices/lab_pin.sym} 20 2540 0 1 {name=l349 lab=VDD}
T {two PTAT units, which lift PTS to VDD once the cell runs} 40 2500 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 2540 0 0 {name=MSD l=32u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2510 0 1 {name=l350 lab=PTS}
C {devices/lab_pin.sym} 280 2540 0 0 {name=l351 lab=VDD}
C {devices/lab_pin.sym} 320 2570 0 1 {name=l352 lab=VSS}
C {devices/lab_pin.sym} 320 2540 0 1 {name=l353 lab=VSS}
T {weak pull-down, under 2.5 uA} 340 2500 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 2540 0 0 {name=MSK l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2570 0 1 {name=l354 lab=PTB}
C {devices/lab_pin.sym} 580 2540 0 0 {name=l355 lab=PTS}
C {devices/lab_pin.sym} 620 2510 0 1 {name=l356 lab=VDD}
C {devices/lab_pin.sym} 620 2540 0 1 {name=l357 lab=VDD}
T {Kicks PTB while PTS is low. Sensing the current rather than PTB keeps it kicking until the cell is fully on, because at -20 C and ff a gate on PTB let the cell rest at a few nA.} 640 2500 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 2540 0 0 {name=MPT3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2570 0 1 {name=l358 lab=PTN}
C {devices/lab_pin.sym} 880 2540 0 0 {name=l359 lab=PTX}
C {devices/lab_pin.sym} 920 2510 0 1 {name=l360 lab=VDD}
C {devices/lab_pin.sym} 920 2540 0 1 {name=l361 lab=VDD}
T {PTAT copy} 940 2500 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2540 0 0 {name=MNT l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2510 0 1 {name=l362 lab=PTN}
C {devices/lab_pin.sym} 1180 2540 0 0 {name=l363 lab=PTN}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l364 lab=VSS}
C {devices/lab_pin.sym} 1220 2540 0 1 {name=l365 lab=VSS}
T {NMOS mirror diode, 32 um2 of gate for 1% matching} 1240 2500 0 0 0.2 0.2 {}

T {Divider bias, a VBE fraction and a PTAT drop below VDD} 0 2640 0 0 0.3 0.3 {}

C {sg13g2_pr/npn13G2.sym} 0 2730 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l366 lab=VDD}
C {devices/lab_pin.sym} -20 2730 0 0 {name=l367 lab=VDD}
C {devices/lab_pin.sym} 20 2760 0 1 {name=l368 lab=QRE}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l369 lab=VSS}
T {VBE reference, biased in every state} 40 2690 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 2730 0 0 {name=MNQ l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2700 0 1 {name=l370 lab=QRE}
C {devices/lab_pin.sym} 280 2730 0 0 {name=l371 lab=PTN}
C {devices/lab_pin.sym} 320 2760 0 1 {name=l372 lab=VSS}
C {devices/lab_pin.sym} 320 2730 0 1 {name=l373 lab=VSS}
T {two PTAT units for QR and the divider} 340 2690 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 600 2730 0 0 {name=RGA w=1e-6 l=201.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2700 0 0 {name=l374 lab=VDD}
C {devices/lab_pin.sym} 600 2760 0 0 {name=l375 lab=LG}
T {52.5% of the VBE, the ratio sets the trip point} 640 2690 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 900 2730 0 0 {name=RGB w=1e-6 l=182.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 2700 0 0 {name=l376 lab=LG}
C {devices/lab_pin.sym} 900 2760 0 0 {name=l377 lab=QRE}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2730 0 0 {name=MNG l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l378 lab=LG}
C {devices/lab_pin.sym} 1180 2730 0 0 {name=l379 lab=PTN}
C {devices/lab_pin.sym} 1220 2760 0 1 {name=l380 lab=VSS}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l381 lab=VSS}
T {one PTAT unit, the PTAT part of the drop} 1240 2690 0 0 0.2 0.2 {}

T {Replica of the off LP cascode node and the matched input} 0 2830 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 2920 0 0 {name=MRP l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l382 lab=VDD}
C {devices/lab_pin.sym} -20 2920 0 0 {name=l383 lab=VDD}
C {devices/lab_pin.sym} 20 2950 0 1 {name=l384 lab=LR}
C {devices/lab_pin.sym} 20 2920 0 1 {name=l385 lab=VSS}
T {LP CG length, 0.2 uA/um like the off node} 40 2880 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 2920 0 0 {name=MNR l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2890 0 1 {name=l386 lab=LR}
C {devices/lab_pin.sym} 280 2920 0 0 {name=l387 lab=IREF}
C {devices/lab_pin.sym} 320 2950 0 1 {name=l388 lab=VSS}
C {devices/lab_pin.sym} 320 2920 0 1 {name=l389 lab=VSS}
T {10 uA, of which the divider takes 8 uA} 340 2880 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 600 2920 0 0 {name=RFA w=0.5e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2890 0 0 {name=l390 lab=VDD}
C {devices/lab_pin.sym} 600 2950 0 0 {name=l391 lab=LF}
T {LF = VDD - 0.2 VGS of the replica, the same 0.2 as the tap dividers} 640 2880 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 900 2920 0 0 {name=RFB w=0.5e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 2890 0 0 {name=l392 lab=LF}
C {devices/lab_pin.sym} 900 2950 0 0 {name=l393 lab=LR}

T {Tap dividers, 0.2 of the tap swing} 0 3020 0 0 0.3 0.3 {}

C {sg13g2_pr/cap_cmim.sym} 0 3110 0 0 {name=CSP1 w=3.5e-6 l=3.5e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 3080 0 0 {name=l394 lab=LPP}
C {devices/lab_pin.sym} 0 3140 0 0 {name=l395 lab=LSP}
T {21 fF from the tap, 17 fF in series on it} 40 3070 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 300 3110 0 0 {name=CSP2 w=6.4e-6 l=6.4e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 300 3080 0 0 {name=l396 lab=LSP}
C {devices/lab_pin.sym} 300 3140 0 0 {name=l397 lab=VSS}
T {62 fF, with the 15 fF of extracted wiring and base 0.2 of the tap swing} 340 3070 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 600 3110 0 0 {name=RSP w=0.5e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 3080 0 0 {name=l398 lab=LG}
C {devices/lab_pin.sym} 600 3140 0 0 {name=l399 lab=LSP}
T {20 kOhm, DC level only} 640 3070 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 900 3110 0 0 {name=CSN1 w=3.5e-6 l=3.5e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 900 3080 0 0 {name=l400 lab=LPN}
C {devices/lab_pin.sym} 900 3140 0 0 {name=l401 lab=LSN}
T {as CSP1} 940 3070 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1200 3110 0 0 {name=CSN2 w=6.4e-6 l=6.4e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1200 3080 0 0 {name=l402 lab=LSN}
C {devices/lab_pin.sym} 1200 3140 0 0 {name=l403 lab=VSS}
T {as CSP2} 1240 3070 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1500 3110 0 0 {name=RSN w=0.5e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 3080 0 0 {name=l404 lab=LG}
C {devices/lab_pin.sym} 1500 3140 0 0 {name=l405 lab=LSN}
T {as RSP} 1540 3070 0 0 0.2 0.2 {}

T {Peak followers and matched followers, 2x2 common centroid} 0 3340 0 0 0.3 0.3 {}

C {sg13g2_pr/npn13G2.sym} 0 3430 0 0 {name=QPP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l406 lab=VDD}
C {devices/lab_pin.sym} -20 3430 0 0 {name=l407 lab=LSP}
C {devices/lab_pin.sym} 20 3460 0 1 {name=l408 lab=LH}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l409 lab=VSS}
T {LPP peak} 40 3390 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 300 3430 0 0 {name=QPN model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 3400 0 1 {name=l410 lab=VDD}
C {devices/lab_pin.sym} 280 3430 0 0 {name=l411 lab=LSN}
C {devices/lab_pin.sym} 320 3460 0 1 {name=l412 lab=LH}
C {devices/lab_pin.sym} 320 3430 0 1 {name=l413 lab=VSS}
T {LPN peak} 340 3390 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 600 3430 0 0 {name=QMA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 3400 0 1 {name=l414 lab=VDD}
C {devices/lab_pin.sym} 580 3430 0 0 {name=l415 lab=LF}
C {devices/lab_pin.sym} 620 3460 0 1 {name=l416 lab=LHM}
C {devices/lab_pin.sym} 620 3430 0 1 {name=l417 lab=VSS}
T {matched pair} 640 3390 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 900 3430 0 0 {name=QMB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 3400 0 1 {name=l418 lab=VDD}
C {devices/lab_pin.sym} 880 3430 0 0 {name=l419 lab=LF}
C {devices/lab_pin.sym} 920 3460 0 1 {name=l420 lab=LHM}
C {devices/lab_pin.sym} 920 3430 0 1 {name=l421 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 1200 3430 0 0 {name=CHH w=7e-6 l=7e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1200 3400 0 0 {name=l422 lab=LH}
C {devices/lab_pin.sym} 1200 3460 0 0 {name=l423 lab=VSS}
T {75 fF, so that LH falls 45 mV/ns when the swing drops, with 9 mV of ripple} 1240 3390 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1500 3430 0 0 {name=CHM w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1500 3400 0 0 {name=l424 lab=LHM}
C {devices/lab_pin.sym} 1500 3460 0 0 {name=l425 lab=VSS}
T {LHM is a DC reference, held by CHX as well} 1540 3390 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 3560 0 0 {name=MNH l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l426 lab=LH}
C {devices/lab_pin.sym} -20 3560 0 0 {name=l427 lab=PTN}
C {devices/lab_pin.sym} 20 3590 0 1 {name=l428 lab=VSS}
C {devices/lab_pin.sym} 20 3560 0 1 {name=l429 lab=VSS}
T {bleed, one PTAT unit} 40 3520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 3560 0 0 {name=MNM l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 3530 0 1 {name=l430 lab=LHM}
C {devices/lab_pin.sym} 280 3560 0 0 {name=l431 lab=PTN}
C {devices/lab_pin.sym} 320 3590 0 1 {name=l432 lab=VSS}
C {devices/lab_pin.sym} 320 3560 0 1 {name=l433 lab=VSS}
T {matches MNH} 340 3520 0 0 0.2 0.2 {}

T {Comparator and CGH sink} 0 3660 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 3750 0 0 {name=MCE l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3780 0 1 {name=l434 lab=LTE}
C {devices/lab_pin.sym} -20 3750 0 0 {name=l435 lab=ENB}
C {devices/lab_pin.sym} 20 3720 0 1 {name=l436 lab=VDD}
C {devices/lab_pin.sym} 20 3750 0 1 {name=l437 lab=VDD}
T {tail off when disabled} 40 3710 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 3750 0 0 {name=MCT l=2u w=128u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 3780 0 1 {name=l438 lab=LT}
C {devices/lab_pin.sym} 280 3750 0 0 {name=l439 lab=PTX}
C {devices/lab_pin.sym} 320 3720 0 1 {name=l440 lab=LTE}
C {devices/lab_pin.sym} 320 3750 0 1 {name=l441 lab=VDD}
T {16 PTAT units, 62 uA at 27 C} 340 3710 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 3750 0 0 {name=MCA l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3780 0 1 {name=l442 lab=LZ}
C {devices/lab_pin.sym} 580 3750 0 0 {name=l443 lab=LHM}
C {devices/lab_pin.sym} 620 3720 0 1 {name=l444 lab=LT}
C {devices/lab_pin.sym} 620 3750 0 1 {name=l445 lab=LT}
T {thin oxide for the low input level, in its own well on LT so that no terminal pair sees more than 1.6 V} 640 3710 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 3750 0 0 {name=MCB l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 3780 0 1 {name=l446 lab=LD}
C {devices/lab_pin.sym} 880 3750 0 0 {name=l447 lab=LH}
C {devices/lab_pin.sym} 920 3720 0 1 {name=l448 lab=LT}
C {devices/lab_pin.sym} 920 3750 0 1 {name=l449 lab=LT}
T {matches MCA} 940 3710 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3750 0 0 {name=MNA l=1u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3720 0 1 {name=l450 lab=LD}
C {devices/lab_pin.sym} 1180 3750 0 0 {name=l451 lab=LD}
C {devices/lab_pin.sym} 1220 3780 0 1 {name=l452 lab=VSS}
C {devices/lab_pin.sym} 1220 3750 0 1 {name=l453 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3750 0 0 {name=MNC l=1u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 3720 0 1 {name=l454 lab=LZ}
C {devices/lab_pin.sym} 1480 3750 0 0 {name=l455 lab=LD}
C {devices/lab_pin.sym} 1520 3780 0 1 {name=l456 lab=VSS}
C {devices/lab_pin.sym} 1520 3750 0 1 {name=l457 lab=VSS}
T {matches MNA} 1540 3710 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 3880 0 0 {name=MND l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3850 0 1 {name=l458 lab=LZ}
C {devices/lab_pin.sym} -20 3880 0 0 {name=l459 lab=LZ}
C {devices/lab_pin.sym} 20 3910 0 1 {name=l460 lab=VSS}
C {devices/lab_pin.sym} 20 3880 0 1 {name=l461 lab=VSS}
T {diode, so LZ stays a fast node} 40 3840 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 3880 0 0 {name=MGX l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 3850 0 1 {name=l462 lab=CGH}
C {devices/lab_pin.sym} 280 3880 0 0 {name=l463 lab=LZ}
C {devices/lab_pin.sym} 320 3910 0 1 {name=l464 lab=VSS}
C {devices/lab_pin.sym} 320 3880 0 1 {name=l465 lab=VSS}
T {25 times MND, up to 1 mA to move the 13.5 pF of CGH} 340 3840 0 0 0.2 0.2 {}

T {Reference bypass} 0 4300 0 0 0.3 0.3 {}

C {sg13g2_pr/cap_cmim.sym} 0 4420 0 0 {name=CFB w=14e-6 l=14e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 4390 0 0 {name=l600 lab=LF}
C {devices/lab_pin.sym} 0 4450 0 0 {name=l601 lab=VSS}
T {0.3 pF. LF runs beside the sense nets, and without it QMA and QMB rectified the carrier picked up there, so the reference rose with the swing.} 40 4380 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 300 4420 0 0 {name=CGB w=14e-6 l=14e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 300 4390 0 0 {name=l602 lab=LG}
C {devices/lab_pin.sym} 300 4450 0 0 {name=l603 lab=VSS}
T {0.3 pF, for the same reason on the bias of the tap dividers} 340 4380 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 4420 0 0 {name=CHX w=18e-6 l=18e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 600 4390 0 0 {name=l604 lab=LHM}
C {devices/lab_pin.sym} 600 4450 0 0 {name=l605 lab=VSS}
T {0.5 pF. The 21 fF that LHM shares with LH and the 16 fF with LT kicked the reference up as the swing rose, and its follower only pulls up, so it held the kick and delayed the trip by 15 ns.} 640 4380 0 0 0.2 0.2 {}
