* pump_stage with a 1.8 V core NMOS, which no layout primitive draws
.subckt pump_stage IN OUT CKA CKB A B MA MB PW NW VSS
XMN1 A B IN PW sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 m=1
XMN2 B A IN PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=2 m=1
.ends
.end
