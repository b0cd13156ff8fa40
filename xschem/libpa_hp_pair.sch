v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HP cascode pair} -400 -420 0 0 0.5 0.5 {}
C {devices/ipin.sym} -380 -340 0 0 {name=p1 lab=VCG}
C {devices/iopin.sym} -380 -310 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -280 0 0 {name=p3 lab=GP}
C {devices/ipin.sym} -380 -250 0 0 {name=p4 lab=GN}
C {devices/iopin.sym} -380 -220 0 0 {name=p5 lab=DP}
C {devices/iopin.sym} -380 -190 0 0 {name=p6 lab=DN}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=M3 l=0.45u w=800u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=DP}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=CG}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=CSP}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=VSS}
T {CG, 800 um in 26 fingers as drawn. The model gives this one instance 7 times the gate resistance of its drawn fingers, so the schematic underrates the stage.} 60 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=600u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=CSP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=GP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {CS, 600 um in 24 fingers, for 40 mA peak from the 0.45 V gate swing the driver gives; 3 mA quiescent} 60 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 -150 0 0 {name=M4 l=0.45u w=800u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l9 lab=DN}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l10 lab=CG}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l11 lab=CSN}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l12 lab=VSS}
T {matches M3} 460 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=600u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=CSN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=GN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
T {matches M1} 460 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 800 -250 0 0 {name=R1 w=2e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -280 0 0 {name=l17 lab=VCG}
C {devices/lab_pin.sym} 800 -220 0 0 {name=l18 lab=CG}
T {about 290 ohm, damps the CG gate line} 840 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=C1 w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 800 -130 0 0 {name=lb1a lab=CG}
C {devices/lab_pin.sym} 800 -70 0 0 {name=lb1b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=C2 w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 900 -130 0 0 {name=lb2a lab=CG}
C {devices/lab_pin.sym} 900 -70 0 0 {name=lb2b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=C3 w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=lb3a lab=CG}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=lb3b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 -100 0 0 {name=C4 w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=lb4a lab=CG}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=lb4b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=C5 w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=lb5a lab=CG}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=lb5b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -100 0 0 {name=C6 w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=lb6a lab=CG}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=lb6b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 -100 0 0 {name=C7 w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=lb7a lab=CG}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=lb7b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=C8 w=30e-6 l=30e-6 model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=lb8a lab=CG}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=lb8b lab=VSS}
T {CG bypass, 8 x 1.36 pF (the layout generator stops at 30 um plates), more than 10 pF against the 2 pF of CG gates} 840 -50 0 0 0.2 0.2 {}
