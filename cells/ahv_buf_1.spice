* ahv_buf_1 buffer

.subckt ahv_buf_1 A X VPWR VGND

* Input inverter, ab is A inverted
XMN1 ab A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 ab A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5

* Output inverter
XMN2 X ab VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2 X ab VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
