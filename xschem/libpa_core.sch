v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Libpa core: cascode pairs and their bias} -400 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -380 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -410 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -380 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -380 -350 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -380 -320 0 0 {name=p5 lab=MODE}
C {devices/opin.sym} -380 -290 0 0 {name=p6 lab=VBDH}
C {devices/opin.sym} -380 -260 0 0 {name=p7 lab=VBDL}
C {devices/iopin.sym} -380 -230 0 0 {name=p8 lab=GHP_P}
C {devices/iopin.sym} -380 -200 0 0 {name=p9 lab=GHP_N}
C {devices/iopin.sym} -380 -170 0 0 {name=p10 lab=GLP_P}
C {devices/iopin.sym} -380 -140 0 0 {name=p11 lab=GLP_N}
C {devices/iopin.sym} -380 -110 0 0 {name=p12 lab=HPP}
C {devices/iopin.sym} -380 -80 0 0 {name=p13 lab=HPN}
C {devices/iopin.sym} -380 -50 0 0 {name=p14 lab=LPP}
C {devices/iopin.sym} -380 -20 0 0 {name=p15 lab=LPN}

C {libpa_hp_pair.sym} 100 -300 0 0 {name=xhp}
C {devices/lab_pin.sym} 100 -380 0 0 {name=l1 lab=CGH}
C {devices/lab_pin.sym} 100 -220 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 40 -320 0 0 {name=l3 lab=GHP_P}
C {devices/lab_pin.sym} 40 -280 0 0 {name=l4 lab=GHP_N}
C {devices/lab_pin.sym} 160 -320 0 1 {name=l5 lab=HPP}
C {devices/lab_pin.sym} 160 -280 0 1 {name=l6 lab=HPN}

C {libpa_lp_pair.sym} 100 -50 0 0 {name=xlp}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 100 30 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 40 -70 0 0 {name=l9 lab=GLP_P}
C {devices/lab_pin.sym} 40 -30 0 0 {name=l10 lab=GLP_N}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l11 lab=LPP}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l12 lab=LPN}

C {libpa_bias.sym} 500 -200 0 0 {name=xbias}
C {devices/lab_pin.sym} 400 -320 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l22 lab=IREF}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l23 lab=EN}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l24 lab=MODE}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l25 lab=VBDH}
C {devices/lab_pin.sym} 600 -280 0 1 {name=l26 lab=VBDL}
C {devices/lab_pin.sym} 600 -240 0 1 {name=l27 lab=GHP_P}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l28 lab=GHP_N}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l29 lab=GLP_P}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l30 lab=GLP_N}
C {devices/lab_pin.sym} 600 -80 0 1 {name=l31 lab=CGH}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l32 lab=LPP}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l33 lab=LPN}
