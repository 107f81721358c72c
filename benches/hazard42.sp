CARRY and COUT hazards of ahv_cmp42_1

* Written by benches/hazard42_deck.py, which you run again after changing it.

* Power the cells
Vsupply VPWR 0 {vdd}

* Light copy: each output drives one ahv_inv_1
xlight X1L X2L X3L X4L CINL SUML CARRYL COUTL VPWR 0 ahv_cmp42_1
xlightsum SUML SUMLB VPWR 0 ahv_inv_1
xlightcarry CARRYL CARRYLB VPWR 0 ahv_inv_1
xlightcout COUTL COUTLB VPWR 0 ahv_inv_1

* Heavy copy: each output drives one ahv_inv_1, beside 25.5 fF, within 1% of the 30 fF max_capacitance
xheavy X1H X2H X3H X4H CINH SUMH CARRYH COUTH VPWR 0 ahv_cmp42_1
xheavysum SUMH SUMHB VPWR 0 ahv_inv_1
Cheavysum SUMH 0 25.5f
xheavycarry CARRYH CARRYHB VPWR 0 ahv_inv_1
Cheavycarry CARRYH 0 25.5f
xheavycout COUTH COUTHB VPWR 0 ahv_inv_1
Cheavycout COUTH 0 25.5f

* Drive every input of each copy through its own ahv_inv_1 and ahv_inv_4
xlight1a S1 D1L VPWR 0 ahv_inv_1
xlight1b D1L X1L VPWR 0 ahv_inv_4
xlight2a S2 D2L VPWR 0 ahv_inv_1
xlight2b D2L X2L VPWR 0 ahv_inv_4
xlight3a S3 D3L VPWR 0 ahv_inv_1
xlight3b D3L X3L VPWR 0 ahv_inv_4
xlight4a S4 D4L VPWR 0 ahv_inv_1
xlight4b D4L X4L VPWR 0 ahv_inv_4
xlight5a S5 D5L VPWR 0 ahv_inv_1
xlight5b D5L CINL VPWR 0 ahv_inv_4
xheavy1a S1 D1H VPWR 0 ahv_inv_1
xheavy1b D1H X1H VPWR 0 ahv_inv_4
xheavy2a S2 D2H VPWR 0 ahv_inv_1
xheavy2b D2H X2H VPWR 0 ahv_inv_4
xheavy3a S3 D3H VPWR 0 ahv_inv_1
xheavy3b D3H X3H VPWR 0 ahv_inv_4
xheavy4a S4 D4H VPWR 0 ahv_inv_1
xheavy4b D4H X4H VPWR 0 ahv_inv_4
xheavy5a S5 D5H VPWR 0 ahv_inv_1
xheavy5b D5H CINH VPWR 0 ahv_inv_4

* Apply every single-input change from every state, 6 ns apart, in the walk of hazard42_deck.py (X1 the most significant bit)
Vs1 S1 0 PWL(0 0 6n 0 6.1n {vdd} 12n {vdd} 12.1n 0 24n 0 24.1n {vdd} 30n {vdd} 30.1n 0 48n 0 48.1n
+ {vdd} 54n {vdd} 54.1n 0 66n 0 66.1n {vdd} 72n {vdd} 72.1n 0 96n 0 96.1n {vdd} 102n {vdd} 102.1n 0
+ 114n 0 114.1n {vdd} 120n {vdd} 120.1n 0 138n 0 138.1n {vdd} 144n {vdd} 144.1n 0 156n 0 156.1n
+ {vdd} 162n {vdd} 162.1n 0 192n 0 192.1n {vdd} 198n {vdd} 198.1n 0 210n 0 210.1n {vdd} 216n {vdd}
+ 216.1n 0 234n 0 234.1n {vdd} 240n {vdd} 240.1n 0 252n 0 252.1n {vdd} 258n {vdd} 258.1n 0 282n 0
+ 282.1n {vdd} 288n {vdd} 288.1n 0 300n 0 300.1n {vdd} 306n {vdd} 306.1n 0 324n 0 324.1n {vdd} 330n
+ {vdd} 330.1n 0 342n 0 342.1n {vdd} 732n {vdd} 732.1n 0)
Vs2 S2 0 PWL(0 0 18n 0 18.1n {vdd} 36n {vdd} 36.1n 0 60n 0 60.1n {vdd} 78n {vdd} 78.1n 0 108n 0
+ 108.1n {vdd} 126n {vdd} 126.1n 0 150n 0 150.1n {vdd} 168n {vdd} 168.1n 0 204n 0 204.1n {vdd} 222n
+ {vdd} 222.1n 0 246n 0 246.1n {vdd} 264n {vdd} 264.1n 0 294n 0 294.1n {vdd} 312n {vdd} 312.1n 0
+ 336n 0 336.1n {vdd} 348n {vdd} 348.1n 0 354n 0 354.1n {vdd} 366n {vdd} 366.1n 0 372n 0 372.1n
+ {vdd} 390n {vdd} 390.1n 0 396n 0 396.1n {vdd} 408n {vdd} 408.1n 0 414n 0 414.1n {vdd} 438n {vdd}
+ 438.1n 0 444n 0 444.1n {vdd} 456n {vdd} 456.1n 0 462n 0 462.1n {vdd} 480n {vdd} 480.1n 0 486n 0
+ 486.1n {vdd} 498n {vdd} 498.1n 0 648n 0 648.1n {vdd} 882n {vdd} 882.1n 0)
Vs3 S3 0 PWL(0 0 42n 0 42.1n {vdd} 84n {vdd} 84.1n 0 132n 0 132.1n {vdd} 174n {vdd} 174.1n 0 228n 0
+ 228.1n {vdd} 270n {vdd} 270.1n 0 318n 0 318.1n {vdd} 360n {vdd} 360.1n 0 378n 0 378.1n {vdd} 402n
+ {vdd} 402.1n 0 420n 0 420.1n {vdd} 450n {vdd} 450.1n 0 468n 0 468.1n {vdd} 492n {vdd} 492.1n 0
+ 504n 0 504.1n {vdd} 510n {vdd} 510.1n 0 522n 0 522.1n {vdd} 528n {vdd} 528.1n 0 546n 0 546.1n
+ {vdd} 552n {vdd} 552.1n 0 564n 0 564.1n {vdd} 618n {vdd} 618.1n 0 702n 0 702.1n {vdd} 738n {vdd}
+ 738.1n 0 744n 0 744.1n {vdd} 756n {vdd} 756.1n 0 762n 0 762.1n {vdd} 780n {vdd} 780.1n 0 786n 0
+ 786.1n {vdd} 798n {vdd} 798.1n 0 852n 0 852.1n {vdd} 936n {vdd} 936.1n 0)
Vs4 S4 0 PWL(0 0 90n 0 90.1n {vdd} 180n {vdd} 180.1n 0 276n 0 276.1n {vdd} 384n {vdd} 384.1n 0 426n
+ 0 426.1n {vdd} 474n {vdd} 474.1n 0 516n 0 516.1n {vdd} 534n {vdd} 534.1n 0 558n 0 558.1n {vdd}
+ 570n {vdd} 570.1n 0 576n 0 576.1n {vdd} 588n {vdd} 588.1n 0 606n 0 606.1n {vdd} 636n {vdd} 636.1n
+ 0 654n 0 654.1n {vdd} 660n {vdd} 660.1n 0 672n 0 672.1n {vdd} 690n {vdd} 690.1n 0 720n 0 720.1n
+ {vdd} 750n {vdd} 750.1n 0 768n 0 768.1n {vdd} 792n {vdd} 792.1n 0 804n 0 804.1n {vdd} 810n {vdd}
+ 810.1n 0 822n 0 822.1n {vdd} 840n {vdd} 840.1n 0 870n 0 870.1n {vdd} 888n {vdd} 888.1n 0 894n 0
+ 894.1n {vdd} 906n {vdd} 906.1n 0 924n 0 924.1n {vdd} 954n {vdd} 954.1n 0)
Vs5 S5 0 PWL(0 0 186n 0 186.1n {vdd} 432n {vdd} 432.1n 0 540n 0 540.1n {vdd} 582n {vdd} 582.1n 0
+ 594n 0 594.1n {vdd} 600n {vdd} 600.1n 0 612n 0 612.1n {vdd} 624n {vdd} 624.1n 0 630n 0 630.1n
+ {vdd} 642n {vdd} 642.1n 0 666n 0 666.1n {vdd} 678n {vdd} 678.1n 0 684n 0 684.1n {vdd} 696n {vdd}
+ 696.1n 0 708n 0 708.1n {vdd} 714n {vdd} 714.1n 0 726n 0 726.1n {vdd} 774n {vdd} 774.1n 0 816n 0
+ 816.1n {vdd} 828n {vdd} 828.1n 0 834n 0 834.1n {vdd} 846n {vdd} 846.1n 0 858n 0 858.1n {vdd} 864n
+ {vdd} 864.1n 0 876n 0 876.1n {vdd} 900n {vdd} 900.1n 0 912n 0 912.1n {vdd} 918n {vdd} 918.1n 0
+ 930n 0 930.1n {vdd} 942n {vdd} 942.1n 0 948n 0 948.1n {vdd} 960n {vdd} 960.1n 0)

.control
set num_threads=1

* Run all changes, with the step of hazard.sp
echo "hazard: 160 single-input changes, 6 ns apart, 966 ns, light and heavy copies"
tran 1p 966n 0 20p
echo "hazard: transient done"

* Write the pin, output and driven-gate waveforms of both copies
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata hazard_waves.txt v(x1l) v(x2l) v(x3l) v(x4l) v(cinl) v(suml) v(carryl) v(coutl) v(sumlb) v(carrylb) v(coutlb) v(x1h) v(x2h) v(x3h) v(x4h) v(cinh) v(sumh) v(carryh) v(couth) v(sumhb) v(carryhb) v(couthb) v(vpwr)
echo "hazard: wrote hazard_waves.txt"

* Record this run's processor time
shell python3 $ROOT/benches/cpu_seconds.py hazard_cpu.txt
.endc

.end
