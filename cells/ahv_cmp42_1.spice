* ahv_cmp42_1 4:2 compressor of two 3-2 stages

* Nets of the first stage end in _a and of the second in _b. sum1b is the first
* stage's sum inverted (its SUM multiplexer takes X3 and x3b_a swapped), sum1 is
* that sum restored true by the x4 inverter, and every other net is true as named.

.subckt ahv_cmp42_1 X1 X2 X3 X4 CIN SUM CARRY COUT VPWR VGND

* First stage: X1 X2 X3 to COUT and the inverted sum sum1b
XMN1A x2b_a X2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1A x2b_a X2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN2A xor12_a x2b_a X1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2A xor12_a X2 X1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN3A xor12_a X1 x2b_a VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP3A xor12_a X1 X2 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN10A x2d_a x2b_a VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.7
XMP10A x2d_a x2b_a VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.7
XMN4A xnor12_a xor12_a VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP4A xnor12_a xor12_a VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN5A x3b_a X3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP5A x3b_a X3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN6A sum1b xor12_a X3 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP6A sum1b xnor12_a X3 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN7A sum1b xnor12_a x3b_a VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP7A sum1b xor12_a x3b_a VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN8A COUT xor12_a X3 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP8A COUT xnor12_a X3 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN9A COUT xnor12_a x2d_a VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP9A COUT xor12_a x2d_a VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5

* x4 inverter restoring the first stage's sum for the second stage's pass-through X3
XMN1D sum1 sum1b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2D sum1 sum1b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3D sum1 sum1b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4D sum1 sum1b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1D sum1 sum1b VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP2D sum1 sum1b VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP3D sum1 sum1b VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP4D sum1 sum1b VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5

* Second stage: X4 CIN and sum1, the late input on the fast X3 path, to SUM and CARRY
XMN1B x2b_b CIN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1B x2b_b CIN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN2B xor12_b x2b_b X4 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2B xor12_b CIN X4 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN3B xor12_b X4 x2b_b VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP3B xor12_b X4 CIN VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN10B x2d_b x2b_b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.7
XMP10B x2d_b x2b_b VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.7
XMN4B xnor12_b xor12_b VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP4B xnor12_b xor12_b VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN5B x3b_b sum1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP5B x3b_b sum1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN6B SUM xor12_b x3b_b VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP6B SUM xnor12_b x3b_b VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN7B SUM xnor12_b sum1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP7B SUM xor12_b sum1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN8B CARRY xor12_b sum1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP8B CARRY xnor12_b sum1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
XMN9B CARRY xnor12_b x2d_b VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP9B CARRY xor12_b x2d_b VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.375 l=0.5
.ends
