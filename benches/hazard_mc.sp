CARRY hazard of ahv_cmp32_1 under mismatch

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

* Apply the changes that move CARRY most at the nominal corners
* The state is 4*X1 + 2*X2 + X3, held 10 ns each in the order 0 2 6 7 5:
* X2 rises from 000 and falls from 111, the two changes that hazard_post.py
* lists in MISMATCH_CHANGES. Edges last 0.1 ns.
Vs1 S1 0 PWL(0 0 20n 0 20.1n {vdd})
Vs2 S2 0 PWL(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
Vs3 S3 0 PWL(0 0 30n 0 30.1n {vdd})

.control
set num_threads=1

* Run the listed changes, with the step of hazard.sp
echo "hazard: 4 single-input changes, 10 ns apart, 50 ns, light and heavy copies"
tran 1p 50n 0 20p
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
