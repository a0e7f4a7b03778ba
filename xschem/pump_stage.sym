v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IN dir=inout}
B 5 102.5 -82.5 97.5 -77.5 {name=OUT dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CKA dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=CKB dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=MA dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=MB dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=PW dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=NW dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -125 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.2 0.2 {}
T {IN} -75 -86 0 0 0.15 0.15 {}
T {CKA} -75 -46 0 0 0.15 0.15 {}
T {CKB} -75 -6 0 0 0.15 0.15 {}
T {PW} -75 34 0 0 0.15 0.15 {}
T {VSS} -75 74 0 0 0.15 0.15 {}
T {OUT} 75 -86 0 1 0.15 0.15 {}
T {MA} 75 -46 0 1 0.15 0.15 {}
T {MB} 75 -6 0 1 0.15 0.15 {}
T {NW} 75 34 0 1 0.15 0.15 {}
