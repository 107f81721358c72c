* ahv_ha_1 half adder

.subckt ahv_ha_1 A B SUM COUT VPWR VGND

* NAND of A and B
XMN1 mid A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 nand B mid VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 nand A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP2 nand B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5

* COUT inverter
XMN3 COUT nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP3 COUT nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5

* XNOR as an OAI21 of A or B with nand
XMN4 xnor A either VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN5 xnor B either VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN6 either nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP4 series A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP5 xnor B series VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP6 xnor nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5

* SUM inverter
XMN7 SUM xnor VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP7 SUM xnor VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
