v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {output_cap    series MIM pair of the pump output} 0 -500 0 0 0.4 0.4 {}
T {cap_mim_m3_2 (met4 to cap2m) over cap_mim_m3_1 (met3 to capm), 16 units of 49.8 um each} 0 -460 0 0 0.25 0.25 {}
T {about 79.8 pF a layer, 39.9 pF in series; MID goes to the divider node at VOUT/2} 0 -430 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=MID}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 -200 0 0 {name=C2 model=cap_mim_m3_2 W=49.8 L=49.8 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=TOP}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=MID}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1 model=cap_mim_m3_1 W=49.8 L=49.8 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 0 -70 0 1 {name=l4 lab=BOT}
