v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VDD dir=inout}
T {VDD} -75 -126 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VSS dir=inout}
T {VSS} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IREF dir=in}
T {IREF} -75 -46 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
T {EN} -75 -6 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=MODE dir=in}
T {MODE} -75 34 0 0 0.15 0.15 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=VBDH dir=out}
T {VBDH} 75 -126 0 1 0.15 0.15 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=VBDL dir=out}
T {VBDL} 75 -86 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=GHP_P dir=out}
T {GHP_P} 75 -46 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=GHP_N dir=out}
T {GHP_N} 75 -6 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=GLP_P dir=out}
T {GLP_P} 75 34 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=GLP_N dir=out}
T {GLP_N} 75 74 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=CGH dir=out}
T {CGH} 75 114 0 1 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=LPP dir=in}
T {LPP} -75 74 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=LPN dir=in}
T {LPN} -75 114 0 0 0.15 0.15 {}
T {@symname} -75 145 0 0 0.2 0.2 {}
T {@name} -75 -165 0 0 0.2 0.2 {}
