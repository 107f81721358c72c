* ahv_cmp32_1 3-2 compressor

.subckt ahv_cmp32_1 X1 X2 X3 SUM CARRY VPWR VGND

* X2 inverter
XMN1 x2b X2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 x2b X2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5

* XOR of X1 and X2
XMN2 xor12 x2b X1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2 xor12 X2 X1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN3 xor12 X1 x2b VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP3 xor12 X1 X2 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5

* Second X2 inverter, the CARRY multiplexer's agree input, long to slow it
XMN10 x2d x2b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.7
XMP10 x2d x2b VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.7

* XNOR inverter
XMN4 xnor12 xor12 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP4 xnor12 xor12 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5

* X3 inverter
XMN5 x3b X3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP5 x3b X3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5

* SUM multiplexer
XMN6 SUM xor12 x3b VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP6 SUM xnor12 x3b VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN7 SUM xnor12 X3 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP7 SUM xor12 X3 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5

* CARRY multiplexer
* Where X1 and X2 agree CARRY is X2, taken two inverters late so that the
* select has moved before the data does.
XMN8 CARRY xor12 X3 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP8 CARRY xnor12 X3 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN9 CARRY xnor12 x2d VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP9 CARRY xor12 x2d VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
.ends
