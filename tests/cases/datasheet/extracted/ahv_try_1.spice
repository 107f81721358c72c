* ahv_try_1 as a resistor from A to Y and 2 fF on A, for the pin-load runs
.subckt ahv_try_1 A B Y VPWR VGND
R1 A Y 1k
C1 A VGND 2f
RB B VGND 1meg
.ends
