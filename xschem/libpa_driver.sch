v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Libpa split driver} -400 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -380 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -410 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -380 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -380 -350 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -380 -320 0 0 {name=p5 lab=VBDH}
C {devices/ipin.sym} -380 -290 0 0 {name=p6 lab=VBDL}
C {devices/opin.sym} -380 -260 0 0 {name=p7 lab=GHP_P}
C {devices/opin.sym} -380 -230 0 0 {name=p8 lab=GHP_N}
C {devices/opin.sym} -380 -200 0 0 {name=p9 lab=GLP_P}
C {devices/opin.sym} -380 -170 0 0 {name=p10 lab=GLP_N}

C {sg13g2_pr/rsil.sym} 0 -300 0 0 {name=RT w=4e-6 l=56.00e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=INN}
T {input termination, 100 ohm differential} 40 -310 0 0 0.2 0.2 {}
T {HP section, about 11 mA per side} 0 -140 0 0 0.3 0.3 {}

C {sg13g2_pr/cap_cmim.sym} 0 20 0 0 {name=CIHP w=63.19e-6 l=63.19e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} 0 50 0 0 {name=l4 lab=GATE_HP_P}
T {6 pF input coupling, so the gate keeps most of the input} 40 10 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 250 20 0 0 {name=RGHP w=1e-6 l=11.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 -10 0 0 {name=l5 lab=VBDH}
C {devices/lab_pin.sym} 250 50 0 0 {name=l6 lab=GATE_HP_P}
T {3 kOhm gate feed} 290 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MHP l=0.45u w=360u ng=144 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l7 lab=DRAIN_HP_P}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8 lab=GATE_HP_P}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l10 lab=VSS}
T {11 mA for the swing into the 600 um CS gates; 2.5 um fingers as in the replica} 60 160 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 250 200 0 0 {name=RLHP w=6e-6 l=51.94e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 170 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 250 230 0 0 {name=l12 lab=DRAIN_HP_P}
T {62 ohm load, drain near 0.8 V at 11 mA} 290 190 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=COHP w=72.98e-6 l=72.98e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l13 lab=DRAIN_HP_P}
C {devices/lab_pin.sym} 500 230 0 0 {name=l14 lab=GHP_P}
T {8 pF coupling, so 0.9 of the drain swing reaches the CS gate} 540 190 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1000 20 0 0 {name=CIHN w=63.19e-6 l=63.19e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1000 -10 0 0 {name=l15 lab=INN}
C {devices/lab_pin.sym} 1000 50 0 0 {name=l16 lab=GATE_HP_N}
T {6 pF input coupling, so the gate keeps most of the input} 1040 10 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1250 20 0 0 {name=RGHN w=1e-6 l=11.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1250 -10 0 0 {name=l17 lab=VBDH}
C {devices/lab_pin.sym} 1250 50 0 0 {name=l18 lab=GATE_HP_N}
T {3 kOhm gate feed} 1290 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MHN l=0.45u w=360u ng=144 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l19 lab=DRAIN_HP_N}
C {devices/lab_pin.sym} 980 200 0 0 {name=l20 lab=GATE_HP_N}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l22 lab=VSS}
T {11 mA for the swing into the 600 um CS gates; 2.5 um fingers as in the replica} 1060 160 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 1250 200 0 0 {name=RLHN w=6e-6 l=51.94e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1250 170 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1250 230 0 0 {name=l24 lab=DRAIN_HP_N}
T {62 ohm load, drain near 0.8 V at 11 mA} 1290 190 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=COHN w=72.98e-6 l=72.98e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l25 lab=DRAIN_HP_N}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l26 lab=GHP_N}
T {8 pF coupling, so 0.9 of the drain swing reaches the CS gate} 1540 190 0 0 0.2 0.2 {}
T {LP section, about 1.3 mA per side} 0 380 0 0 0.3 0.3 {}

C {sg13g2_pr/cap_cmim.sym} 0 540 0 0 {name=CILP w=31.62e-6 l=31.62e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 510 0 0 {name=l27 lab=INP}
C {devices/lab_pin.sym} 0 570 0 0 {name=l28 lab=GATE_LP_P}
T {1.5 pF input coupling, so the driver gate keeps most of the input} 40 530 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 250 540 0 0 {name=RGLP w=1e-6 l=11.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 510 0 0 {name=l29 lab=VBDL}
C {devices/lab_pin.sym} 250 570 0 0 {name=l30 lab=GATE_LP_P}
T {3 kOhm gate feed} 290 530 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MLP l=0.45u w=62.5u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l31 lab=DRAIN_LP_P}
C {devices/lab_pin.sym} -20 720 0 0 {name=l32 lab=GATE_LP_P}
C {devices/lab_pin.sym} 20 750 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 20 720 0 1 {name=l34 lab=VSS}
T {2.5 um fingers, the bias replica copies one or two} 60 680 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 250 720 0 0 {name=RLLP w=2e-6 l=88e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 690 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 250 750 0 0 {name=l36 lab=DRAIN_LP_P}
T {310 ohm load, so the drain rises fast enough to lift the LP CS gate at 1.35 V} 290 710 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 500 720 0 0 {name=COLP w=28.3e-6 l=28.3e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 500 690 0 0 {name=l37 lab=DRAIN_LP_P}
C {devices/lab_pin.sym} 500 750 0 0 {name=l38 lab=GLP_P}
T {1.2 pF coupling. 1.5 pF once pushed the LP CS gate past its rating at the HP to LP edge.} 540 710 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1000 540 0 0 {name=CILN w=31.62e-6 l=31.62e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l39 lab=INN}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l40 lab=GATE_LP_N}
T {1.5 pF input coupling, so the driver gate keeps most of the input} 1040 530 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1250 540 0 0 {name=RGLN w=1e-6 l=11.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1250 510 0 0 {name=l41 lab=VBDL}
C {devices/lab_pin.sym} 1250 570 0 0 {name=l42 lab=GATE_LP_N}
T {3 kOhm gate feed} 1290 530 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 720 0 0 {name=MLN l=0.45u w=62.5u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 690 0 1 {name=l43 lab=DRAIN_LP_N}
C {devices/lab_pin.sym} 980 720 0 0 {name=l44 lab=GATE_LP_N}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l46 lab=VSS}
T {2.5 um fingers, the bias replica copies one or two} 1060 680 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 1250 720 0 0 {name=RLLN w=2e-6 l=88e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1250 690 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1250 750 0 0 {name=l48 lab=DRAIN_LP_N}
T {310 ohm load, so the drain rises fast enough to lift the LP CS gate at 1.35 V} 1290 710 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1500 720 0 0 {name=COLN w=28.3e-6 l=28.3e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l49 lab=DRAIN_LP_N}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l50 lab=GLP_N}
T {1.2 pF coupling. 1.5 pF once pushed the LP CS gate past its rating at the HP to LP edge.} 1540 710 0 0 0.2 0.2 {}
