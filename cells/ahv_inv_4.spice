* ahv_inv_4 x4 inverter

.subckt ahv_inv_4 A Y VPWR VGND
XMN1 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP2 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP3 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP4 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
