* ahv_end_1 well tap

.subckt ahv_end_1 VPWR VGND
.ends
