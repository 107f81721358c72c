truth tables of ahv_cmp32_1, ahv_fa_1 and ahv_ha_1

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

.control
set num_threads=1
echo "run step x1 x2 x3 sum carry vpwr" > truth_ahv_cmp32_1.txt
echo "run step a b ci sum cout vpwr" > truth_ahv_fa_1.txt
echo "run step a b sum cout vpwr" > truth_ahv_ha_1.txt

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
  tran 0.5n 5000n 0 0.5n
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
end
.endc

.end
