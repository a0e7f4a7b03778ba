* pump_stage with 0.42 um fingers and 0.5 um gates, the kit minimum
.subckt pump_stage IN OUT CKA CKB A B MA MB PW NW VSS
XMN1 A B IN PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.84 nf=2 m=1
XMN2 B A IN PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=2 m=1
.ends
.end
