* ahv_fill_1 filler

.subckt ahv_fill_1 VPWR VGND
.ends
