* ahv_tap_1 well tap

.subckt ahv_tap_1 VPWR VGND
.ends
