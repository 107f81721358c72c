* ahv_try_1 pass-gate and

.subckt ahv_try_1 A B Y VPWR VGND
XMN1 Y B A VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 Y BN A VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN2 BN B VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2 BN B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN3 Y BN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends
