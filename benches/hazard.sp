CARRY hazard of ahv_cmp32_1

* Power the cell
Vsupply VPWR 0 {vdd}
xdut X1 X2 X3 SUM CARRY VPWR 0 ahv_cmp32_1

* Drive each input through ahv_inv_1 and ahv_inv_4
* The two inverters keep the polarity, so each pin follows its source.
xdrive1a S1 D1 VPWR 0 ahv_inv_1
xdrive1b D1 X1 VPWR 0 ahv_inv_4
xdrive2a S2 D2 VPWR 0 ahv_inv_1
xdrive2b D2 X2 VPWR 0 ahv_inv_4
xdrive3a S3 D3 VPWR 0 ahv_inv_1
xdrive3b D3 X3 VPWR 0 ahv_inv_4

* Load each output with ahv_inv_4
xloadsum SUM SUMB VPWR 0 ahv_inv_4
xloadcarry CARRY CARRYB VPWR 0 ahv_inv_4

* Apply every single-input change from every state
* The state is 4*X1 + 2*X2 + X3, held 10 ns each in the order
* 0 4 0 2 6 2 0 1 5 1 3 7 5 7 6 4 5 4 6 7 3 2 3 1 0,
* which takes each of the 24 changes exactly once. Edges last 0.1 ns.
Vs1 S1 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0
+ 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 110n 0 110.1n {vdd} 200n {vdd} 200.1n 0)
Vs2 S2 0 PWL(0 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0
+ 130n 0 130.1n {vdd} 150n {vdd} 150.1n 0 180n 0 180.1n {vdd} 230n {vdd} 230.1n 0)
Vs3 S3 0 PWL(0 0 70n 0 70.1n {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0
+ 190n 0 190.1n {vdd} 210n {vdd} 210.1n 0 220n 0 220.1n {vdd} 240n {vdd} 240.1n 0)

.control
set num_threads=1

* Run all changes
* A step of at most 5 ps puts a few points on every edge, and halving it
* moves no figure by as much as 2%.
echo "hazard: 24 single-input changes, 10 ns apart, 250 ns"
tran 1p 250n 0 5p
echo "hazard: transient done"

* Write the pin and output waveforms
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata hazard_waves.txt v(x1) v(x2) v(x3) v(sum) v(carry) v(vpwr)
echo "hazard: wrote hazard_waves.txt"
.endc

.end
