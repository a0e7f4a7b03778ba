* pump_stage cut off before its .ends
.subckt pump_stage IN OUT CKA CKB A B MA MB PW NW VSS
XMN1 A B IN PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=2 m=1
