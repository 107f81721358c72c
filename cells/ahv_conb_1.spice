* ahv_conb_1 tie cell

.subckt ahv_conb_1 HI LO VPWR VGND

* Each output holds the other's gate, so no gate meets a rail. Only leakage
* pulls HI up and LO down, and HI high with LO low is the one settled state.
XMP1 HI LO VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5
XMN1 LO HI VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends
