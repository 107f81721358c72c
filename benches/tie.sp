tie levels of ahv_conb_1

* Power the cell; the operating point takes the dc value, the power-up its ramp
Vsupply VPWR 0 dc {vdd} PWL(0 0 1u {vdd})
xdut HI LO VPWR 0 ahv_conb_1

* Load each output with four ahv_inv_4 inputs
xhigh1 HI high1 VPWR 0 ahv_inv_4
xhigh2 HI high2 VPWR 0 ahv_inv_4
xhigh3 HI high3 VPWR 0 ahv_inv_4
xhigh4 HI high4 VPWR 0 ahv_inv_4
xlow1 LO low1 VPWR 0 ahv_inv_4
xlow2 LO low2 VPWR 0 ahv_inv_4
xlow3 LO low3 VPWR 0 ahv_inv_4
xlow4 LO low4 VPWR 0 ahv_inv_4

.control
set num_threads=1

* Print both levels as shares of VPWR at the operating point
op
let tie_hi_pct = 100 * v(hi) / v(vpwr)
let tie_lo_pct = 100 * v(lo) / v(vpwr)
print tie_hi_pct tie_lo_pct

* Print them again 4 us after a power-up from every node at 0 V
tran 2n 5u 0 10n uic
let last = length(time) - 1
let tie_hi_pct = 100 * v(hi)[last] / v(vpwr)[last]
let tie_lo_pct = 100 * v(lo)[last] / v(vpwr)[last]
print tie_hi_pct tie_lo_pct
.endc

.end
