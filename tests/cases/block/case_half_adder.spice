* case_half_adder half adder made up for the block generator tests, not a library cell

.subckt case_half_adder A B SUM CARRY VPWR VGND

* A and B inverters
XMN1 an A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 an A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN2 bn B VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2 bn B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5

* SUM multiplexer, A passed while B is low
XMN3 SUM bn A VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP3 SUM B A VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN4 SUM B an VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP4 SUM bn an VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5

* CARRY NAND and inverter
XMN5 nand B mid VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN6 mid A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP5 nand A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP6 nand B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN7 CARRY nand VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP7 CARRY nand VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
