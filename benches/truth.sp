truth tables of ahv_cmp32_1, ahv_fa_1, ahv_ha_1 and ahv_cmp42_1

* Power and load the cells
* The full adder shares the inputs, A on X1, B on X2 and CI on X3.
Vsupply VPWR 0 {vdd}
xdut X1 X2 X3 SUM CARRY VPWR 0 ahv_cmp32_1
Csum SUM 0 5f
Ccarry CARRY 0 5f
xfa X1 X2 X3 FA_SUM FA_COUT VPWR 0 ahv_fa_1
Cfa_sum FA_SUM 0 5f
Cfa_cout FA_COUT 0 5f
xhalf A B HA_SUM HA_COUT VPWR 0 ahv_ha_1
Chalf_sum HA_SUM 0 5f
Chalf_cout HA_COUT 0 5f
xquad QX1 QX2 QX3 QX4 QCIN Q_SUM Q_CARRY Q_COUT VPWR 0 ahv_cmp42_1
Cquad_sum Q_SUM 0 5f
Cquad_carry Q_CARRY 0 5f
Cquad_cout Q_COUT 0 5f

* Input rails
* With flip = 1 every input takes the other rail, so the second run starts
* from all inputs high and visits the complement of each state.
.param flip = 0
.param low_level = {flip * vdd}
.param high_level = {(1 - flip) * vdd}

* Apply the input vectors
* The state is 4*X1 + 2*X2 + X3, held 200 ns each in the order
* 0 1 2 3 4 5 6 7, 0 2 4 6 1 3 5 7, 0 1 3 2 6 7 5 4, 0
* so every state is entered from at least two others.
Vx1 X1 0 PWL(0 {low_level} 800n {low_level} 801n {high_level} 1600n {high_level} 1601n {low_level}
+ 2000n {low_level} 2001n {high_level} 2400n {high_level} 2401n {low_level} 2800n {low_level}
+ 2801n {high_level} 3200n {high_level} 3201n {low_level} 4000n {low_level} 4001n {high_level}
+ 4800n {high_level} 4801n {low_level})
Vx2 X2 0 PWL(0 {low_level} 400n {low_level} 401n {high_level} 800n {high_level} 801n {low_level}
+ 1200n {low_level} 1201n {high_level} 1600n {high_level} 1601n {low_level} 1800n {low_level}
+ 1801n {high_level} 2000n {high_level} 2001n {low_level} 2200n {low_level} 2201n {high_level}
+ 2400n {high_level} 2401n {low_level} 2600n {low_level} 2601n {high_level} 2800n {high_level}
+ 2801n {low_level} 3000n {low_level} 3001n {high_level} 3200n {high_level} 3201n {low_level}
+ 3600n {low_level} 3601n {high_level} 4400n {high_level} 4401n {low_level})
Vx3 X3 0 PWL(0 {low_level} 200n {low_level} 201n {high_level} 400n {high_level} 401n {low_level}
+ 600n {low_level} 601n {high_level} 800n {high_level} 801n {low_level} 1000n {low_level}
+ 1001n {high_level} 1200n {high_level} 1201n {low_level} 1400n {low_level} 1401n {high_level}
+ 1600n {high_level} 1601n {low_level} 2400n {low_level} 2401n {high_level} 3200n {high_level}
+ 3201n {low_level} 3400n {low_level} 3401n {high_level} 3800n {high_level} 3801n {low_level}
+ 4200n {low_level} 4201n {high_level} 4600n {high_level} 4601n {low_level})

* Apply the half adder's vectors
* The state is 2*A + B, held 200 ns each in the order
* 0 1 2 3 0 2 1 3 2 0 3 1 0
* which makes each of the twelve changes between states once.
Va A 0 PWL(0 {low_level} 400n {low_level} 401n {high_level} 800n {high_level} 801n {low_level}
+ 1000n {low_level} 1001n {high_level} 1200n {high_level} 1201n {low_level} 1400n {low_level}
+ 1401n {high_level} 1800n {high_level} 1801n {low_level} 2000n {low_level} 2001n {high_level}
+ 2200n {high_level} 2201n {low_level})
Vb B 0 PWL(0 {low_level} 200n {low_level} 201n {high_level} 400n {high_level} 401n {low_level}
+ 600n {low_level} 601n {high_level} 800n {high_level} 801n {low_level} 1200n {low_level}
+ 1201n {high_level} 1600n {high_level} 1601n {low_level} 2000n {low_level} 2001n {high_level}
+ 2400n {high_level} 2401n {low_level})

* Apply the 4:2 compressor's vectors
* The state is 16*X1 + 8*X2 + 4*X3 + 2*X4 + CIN, held 200 ns each in the order
* 0 to 31, then the even states 0 to 30 and the odd states 1 to 31, so every
* state is entered from two others.
Vqx1 qx1 0 PWL(0 {low_level} 3200n {low_level} 3201n {high_level} 6400n {high_level}
+ 6401n {low_level} 8000n {low_level} 8001n {high_level} 9600n {high_level} 9601n {low_level}
+ 11200n {low_level} 11201n {high_level})
Vqx2 qx2 0 PWL(0 {low_level} 1600n {low_level} 1601n {high_level} 3200n {high_level}
+ 3201n {low_level} 4800n {low_level} 4801n {high_level} 6400n {high_level} 6401n {low_level}
+ 7200n {low_level} 7201n {high_level} 8000n {high_level} 8001n {low_level} 8800n {low_level}
+ 8801n {high_level} 9600n {high_level} 9601n {low_level} 10400n {low_level} 10401n {high_level}
+ 11200n {high_level} 11201n {low_level} 12000n {low_level} 12001n {high_level})
Vqx3 qx3 0 PWL(0 {low_level} 800n {low_level} 801n {high_level} 1600n {high_level}
+ 1601n {low_level} 2400n {low_level} 2401n {high_level} 3200n {high_level} 3201n {low_level}
+ 4000n {low_level} 4001n {high_level} 4800n {high_level} 4801n {low_level} 5600n {low_level}
+ 5601n {high_level} 6400n {high_level} 6401n {low_level} 6800n {low_level} 6801n {high_level}
+ 7200n {high_level} 7201n {low_level} 7600n {low_level} 7601n {high_level} 8000n {high_level}
+ 8001n {low_level} 8400n {low_level} 8401n {high_level} 8800n {high_level} 8801n {low_level}
+ 9200n {low_level} 9201n {high_level} 9600n {high_level} 9601n {low_level} 10000n {low_level}
+ 10001n {high_level} 10400n {high_level} 10401n {low_level} 10800n {low_level} 10801n {high_level}
+ 11200n {high_level} 11201n {low_level} 11600n {low_level} 11601n {high_level} 12000n {high_level}
+ 12001n {low_level} 12400n {low_level} 12401n {high_level})
Vqx4 qx4 0 PWL(0 {low_level} 400n {low_level} 401n {high_level} 800n {high_level} 801n {low_level}
+ 1200n {low_level} 1201n {high_level} 1600n {high_level} 1601n {low_level} 2000n {low_level}
+ 2001n {high_level} 2400n {high_level} 2401n {low_level} 2800n {low_level} 2801n {high_level}
+ 3200n {high_level} 3201n {low_level} 3600n {low_level} 3601n {high_level} 4000n {high_level}
+ 4001n {low_level} 4400n {low_level} 4401n {high_level} 4800n {high_level} 4801n {low_level}
+ 5200n {low_level} 5201n {high_level} 5600n {high_level} 5601n {low_level} 6000n {low_level}
+ 6001n {high_level} 6400n {high_level} 6401n {low_level} 6600n {low_level} 6601n {high_level}
+ 6800n {high_level} 6801n {low_level} 7000n {low_level} 7001n {high_level} 7200n {high_level}
+ 7201n {low_level} 7400n {low_level} 7401n {high_level} 7600n {high_level} 7601n {low_level}
+ 7800n {low_level} 7801n {high_level} 8000n {high_level} 8001n {low_level} 8200n {low_level}
+ 8201n {high_level} 8400n {high_level} 8401n {low_level} 8600n {low_level} 8601n {high_level}
+ 8800n {high_level} 8801n {low_level} 9000n {low_level} 9001n {high_level} 9200n {high_level}
+ 9201n {low_level} 9400n {low_level} 9401n {high_level} 9600n {high_level} 9601n {low_level}
+ 9800n {low_level} 9801n {high_level} 10000n {high_level} 10001n {low_level} 10200n {low_level}
+ 10201n {high_level} 10400n {high_level} 10401n {low_level} 10600n {low_level} 10601n {high_level}
+ 10800n {high_level} 10801n {low_level} 11000n {low_level} 11001n {high_level} 11200n {high_level}
+ 11201n {low_level} 11400n {low_level} 11401n {high_level} 11600n {high_level} 11601n {low_level}
+ 11800n {low_level} 11801n {high_level} 12000n {high_level} 12001n {low_level} 12200n {low_level}
+ 12201n {high_level} 12400n {high_level} 12401n {low_level} 12600n {low_level} 12601n {high_level})
Vqcin qcin 0 PWL(0 {low_level} 200n {low_level} 201n {high_level} 400n {high_level}
+ 401n {low_level} 600n {low_level} 601n {high_level} 800n {high_level} 801n {low_level}
+ 1000n {low_level} 1001n {high_level} 1200n {high_level} 1201n {low_level} 1400n {low_level}
+ 1401n {high_level} 1600n {high_level} 1601n {low_level} 1800n {low_level} 1801n {high_level}
+ 2000n {high_level} 2001n {low_level} 2200n {low_level} 2201n {high_level} 2400n {high_level}
+ 2401n {low_level} 2600n {low_level} 2601n {high_level} 2800n {high_level} 2801n {low_level}
+ 3000n {low_level} 3001n {high_level} 3200n {high_level} 3201n {low_level} 3400n {low_level}
+ 3401n {high_level} 3600n {high_level} 3601n {low_level} 3800n {low_level} 3801n {high_level}
+ 4000n {high_level} 4001n {low_level} 4200n {low_level} 4201n {high_level} 4400n {high_level}
+ 4401n {low_level} 4600n {low_level} 4601n {high_level} 4800n {high_level} 4801n {low_level}
+ 5000n {low_level} 5001n {high_level} 5200n {high_level} 5201n {low_level} 5400n {low_level}
+ 5401n {high_level} 5600n {high_level} 5601n {low_level} 5800n {low_level} 5801n {high_level}
+ 6000n {high_level} 6001n {low_level} 6200n {low_level} 6201n {high_level} 6400n {high_level}
+ 6401n {low_level} 9600n {low_level} 9601n {high_level})

.control
set num_threads=1
echo "run step x1 x2 x3 sum carry vpwr" > truth_ahv_cmp32_1.txt
echo "run step a b ci sum cout vpwr" > truth_ahv_fa_1.txt
echo "run step a b sum cout vpwr" > truth_ahv_ha_1.txt
echo "run step x1 x2 x3 x4 cin sum carry cout vpwr" > truth_ahv_cmp42_1.txt

* Run from all inputs low, then from all inputs high
* Each run starts from ngspice's own operating point at its first state.
foreach start 0 1
  if $start = 1
    set run = high
  else
    set run = low
  end
  echo "truth: run from all inputs $run"
  alterparam flip = $start
  reset
  * Steps of up to 5 ns: the edges are breakpoints, and the levels are read on flat tops
  tran 0.5n 12800n 0 5n
  linearize

  * Write each vector's settled levels 2 ns before the next edge
  let row = 0
  while row < 25
    let index = (row + 1) * 400 - 4
    let level_x1 = v(x1)[index]
    let level_x2 = v(x2)[index]
    let level_x3 = v(x3)[index]
    let level_sum = v(sum)[index]
    let level_carry = v(carry)[index]
    let level_vpwr = v(vpwr)[index]
    let level_fa_sum = v(fa_sum)[index]
    let level_fa_cout = v(fa_cout)[index]
    echo "$run $&row $&level_x1 $&level_x2 $&level_x3 $&level_sum $&level_carry $&level_vpwr" >> truth_ahv_cmp32_1.txt
    echo "$run $&row $&level_x1 $&level_x2 $&level_x3 $&level_fa_sum $&level_fa_cout $&level_vpwr" >> truth_ahv_fa_1.txt
    let row = row + 1
  end
  echo "truth: wrote 25 settled rows of the run from all inputs $run"
  echo "truth: wrote 25 settled rows of ahv_fa_1 for the run from all inputs $run"

  * Write the half adder's settled levels the same way
  let row = 0
  while row < 13
    let index = (row + 1) * 400 - 4
    let level_a = v(a)[index]
    let level_b = v(b)[index]
    let level_sum = v(ha_sum)[index]
    let level_cout = v(ha_cout)[index]
    let level_vpwr = v(vpwr)[index]
    echo "$run $&row $&level_a $&level_b $&level_sum $&level_cout $&level_vpwr" >> truth_ahv_ha_1.txt
    let row = row + 1
  end
  echo "truth: wrote 13 settled rows of ahv_ha_1 in the run from all inputs $run"

  * Write the 4:2 compressor's settled levels the same way
  let row = 0
  while row < 64
    let index = (row + 1) * 400 - 4
    let level_x1 = v(qx1)[index]
    let level_x2 = v(qx2)[index]
    let level_x3 = v(qx3)[index]
    let level_x4 = v(qx4)[index]
    let level_cin = v(qcin)[index]
    let level_sum = v(q_sum)[index]
    let level_carry = v(q_carry)[index]
    let level_cout = v(q_cout)[index]
    let level_vpwr = v(vpwr)[index]
    echo "$run $&row $&level_x1 $&level_x2 $&level_x3 $&level_x4 $&level_cin $&level_sum $&level_carry $&level_cout $&level_vpwr" >> truth_ahv_cmp42_1.txt
    let row = row + 1
  end
  echo "truth: wrote 64 settled rows of ahv_cmp42_1 in the run from all inputs $run"
end
.endc

.end
