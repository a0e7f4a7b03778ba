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
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 40 0 60 0 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=TOP dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=MID dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=BOT dir=inout}
T {@symname} 45 -40 0 0 0.25 0.25 {}
T {@name} 45 25 0 0 0.2 0.2 {}
T {TOP} -8 -35 0 0 0.15 0.15 {}
T {MID} 35 -6 0 1 0.15 0.15 {}
T {BOT} -8 25 0 0 0.15 0.15 {}
