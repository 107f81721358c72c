CARRY hazard of ahv_cmp32_1

* Power the cells
Vsupply VPWR 0 {vdd}

* Light copy: each output drives one ahv_inv_1 input, the least load a block gives it
xlight X1L X2L X3L SUML CARRYL VPWR 0 ahv_cmp32_1
xlightsum SUML SUMLB VPWR 0 ahv_inv_1
xlightcarry CARRYL CARRYLB VPWR 0 ahv_inv_1

* Heavy copy: an ahv_inv_1 input and 25.5 fF. With the pin's 3.9 to 4.4 fF that
* is within 1% of the 30 fF max_capacitance of SUM and CARRY at every corner,
* and never past it, where the Liberty's tables end.
xheavy X1H X2H X3H SUMH CARRYH VPWR 0 ahv_cmp32_1
xheavysum SUMH SUMHB VPWR 0 ahv_inv_1
xheavycarry CARRYH CARRYHB VPWR 0 ahv_inv_1
Cheavysum SUMH 0 25.5f
Cheavycarry CARRYH 0 25.5f

* Drive every input of each copy through its own ahv_inv_1 and ahv_inv_4
* The two inverters keep the polarity, so each pin follows its source.
xlight1a S1 D1L VPWR 0 ahv_inv_1
xlight1b D1L X1L VPWR 0 ahv_inv_4
xlight2a S2 D2L VPWR 0 ahv_inv_1
xlight2b D2L X2L VPWR 0 ahv_inv_4
xlight3a S3 D3L VPWR 0 ahv_inv_1
xlight3b D3L X3L VPWR 0 ahv_inv_4
xheavy1a S1 D1H VPWR 0 ahv_inv_1
xheavy1b D1H X1H VPWR 0 ahv_inv_4
xheavy2a S2 D2H VPWR 0 ahv_inv_1
xheavy2b D2H X2H VPWR 0 ahv_inv_4
xheavy3a S3 D3H VPWR 0 ahv_inv_1
xheavy3b D3H X3H VPWR 0 ahv_inv_4

* Apply every single-input change from every state
* The state is 4*X1 + 2*X2 + X3, held 10 ns each in the order
* 0 4 0 2 6 2 0 1 5 1 3 7 5 7 6 4 5 4 6 7 3 2 3 1 0,
* which takes each of the 24 changes exactly once. Edges last 0.1 ns.
Vs1 S1 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 80n 0 80.1n
+ {vdd} 90n {vdd} 90.1n 0 110n 0 110.1n {vdd} 200n {vdd} 200.1n 0)
Vs2 S2 0 PWL(0 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 130n 0
+ 130.1n {vdd} 150n {vdd} 150.1n 0 180n 0 180.1n {vdd} 230n {vdd} 230.1n 0)
Vs3 S3 0 PWL(0 0 70n 0 70.1n {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 190n
+ 0 190.1n {vdd} 210n {vdd} 210.1n 0 220n 0 220.1n {vdd} 240n {vdd} 240.1n 0)

.control
set num_threads=1

* Run all changes
* A step of at most 20 ps puts a few points on every edge. In schematic runs at
* the two typical corners the worst dip lay within 1% of VDD of a run at 5 ps,
* at a quarter of the processor time.
echo "hazard: 24 single-input changes, 10 ns apart, 250 ns, light and heavy copies"
tran 1p 250n 0 20p
echo "hazard: transient done"

* Write the pin, output and driven-gate waveforms of both copies
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata hazard_waves.txt v(x1l) v(x2l) v(x3l) v(suml) v(carryl) v(sumlb) v(carrylb) v(x1h) v(x2h) v(x3h) v(sumh) v(carryh) v(sumhb) v(carryhb) v(vpwr)
echo "hazard: wrote hazard_waves.txt"

* Record this run's processor time
shell python3 $ROOT/benches/cpu_seconds.py hazard_cpu.txt
.endc

.end
