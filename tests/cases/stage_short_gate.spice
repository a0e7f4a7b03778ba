* pump_stage with a 0.49 um thick-oxide gate, just under hvpoly.13 (0.5 um)
.subckt pump_stage IN OUT CKA CKB A B MA MB PW NW VSS
XMP1 A B OUT NW sky130_fd_pr__pfet_g5v0d10v5 L=0.49 W=16 nf=4 m=1
.ends
.end
