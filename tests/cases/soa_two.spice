** xschem-style netlist of two NMOS and two PMOS in one isolated p-well and one n-well
.subckt soa_two A B IN OUT PW NW
XMN1 A B IN PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XMN2 B A IN PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XMP1 A B OUT NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 mult=2 m=2
XMP2 B A OUT NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 mult=2 m=2
XC1 A OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC2 B OUT sky130_fd_pr__cap_mim_m3_2 W=5 L=5 MF=1 m=1
XR1 A IN 0 sky130_fd_pr__res_xhigh_po_0p35 L=20 mult=1 m=1
.ends
.end
