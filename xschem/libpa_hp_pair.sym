v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCG dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=GP dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=GN dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=DP dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=DN dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
