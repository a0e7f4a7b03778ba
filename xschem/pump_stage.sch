v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pump_stage    cross-coupled Dickson stage with series MIM pairs} 0 -500 0 0 0.4 0.4 {}
T {NMOS pair in isolated p-well (PW, one stage down), deep n-well on NW} 0 -460 0 0 0.25 0.25 {}
T {PMOS pair in n-well (NW, one stage up)} 0 -430 0 0 0.25 0.25 {}
T {each stage capacitor: cap_mim_m3_1 under cap_mim_m3_2, middle node on MA / MB} 0 -400 0 0 0.25 0.25 {}
T {stage nodes A and B on ports for the bleeders and the well bias} 0 -370 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=CKA}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=CKB}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=A}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=B}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=MA}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=MB}
C {iopin.sym} -400 20 0 0 {name=p9 lab=PW}
C {iopin.sym} -400 60 0 0 {name=p10 lab=NW}
C {iopin.sym} -400 100 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=B}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=PW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MN2
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=B}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=IN}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=PW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MP1
W=16
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=B}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=A}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MP2
W=16
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=A}
C {lab_pin.sym} 220 -170 0 1 {name=l15 lab=B}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=NW}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 -200 0 0 {name=CA2 model=cap_mim_m3_2 W=49.8 L=49.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l17 lab=A}
C {lab_pin.sym} 400 -170 0 1 {name=l18 lab=MA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=CA1 model=cap_mim_m3_1 W=49.8 L=49.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l19 lab=MA}
C {lab_pin.sym} 400 -70 0 1 {name=l20 lab=CKA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 -200 0 0 {name=CB2 model=cap_mim_m3_2 W=49.8 L=49.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l21 lab=B}
C {lab_pin.sym} 600 -170 0 1 {name=l22 lab=MB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=CB1 model=cap_mim_m3_1 W=49.8 L=49.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=l23 lab=MB}
C {lab_pin.sym} 600 -70 0 1 {name=l24 lab=CKB}
