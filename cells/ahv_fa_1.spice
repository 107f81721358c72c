* ahv_fa_1 full adder

.subckt ahv_fa_1 A B CI SUM COUT VPWR VGND

* Carry stage, inverted carry on coutb
XMN1 carry_n1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 carry_n1 B VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3 coutb CI carry_n1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4 carry_n2 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN5 coutb B carry_n2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 carry_p1 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP2 carry_p1 B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP3 coutb CI carry_p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP4 carry_p2 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP5 coutb B carry_p2 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5

* Sum stage, inverted sum on sumb
XMN6 sum_n1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN7 sum_n1 B VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN8 sum_n1 CI VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN9 sumb coutb sum_n1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN10 sum_n2 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN11 sum_n3 B sum_n2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN12 sumb CI sum_n3 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP6 sum_p1 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP7 sum_p1 B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP8 sum_p1 CI VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP9 sumb coutb sum_p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP10 sum_p2 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP11 sum_p3 B sum_p2 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP12 sumb CI sum_p3 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5

* Output inverters
XMN13 COUT coutb VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP13 COUT coutb VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN14 SUM sumb VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP14 SUM sumb VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
