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
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 80 -100 100 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=IN dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=OUT dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CKA dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CKB dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=A dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=B dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=MA dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=MB dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=PW dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=NW dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -145 0 0 0.25 0.25 {}
T {@name} -40 125 0 0 0.2 0.2 {}
T {IN} -75 -106 0 0 0.15 0.15 {}
T {OUT} 75 -106 0 1 0.15 0.15 {}
T {CKA} -75 -66 0 0 0.15 0.15 {}
T {CKB} -75 -26 0 0 0.15 0.15 {}
T {A} 75 -66 0 1 0.15 0.15 {}
T {B} 75 -26 0 1 0.15 0.15 {}
T {MA} 75 14 0 1 0.15 0.15 {}
T {MB} 75 54 0 1 0.15 0.15 {}
T {PW} -75 14 0 0 0.15 0.15 {}
T {NW} -75 54 0 0 0.15 0.15 {}
T {VSS} -75 94 0 0 0.15 0.15 {}
