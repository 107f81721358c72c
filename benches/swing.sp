swing of ahv_cmp32_1

* Power and load the cell
Vsupply VPWR 0 {vdd}
xdut X1 X2 X3 SUM CARRY VPWR 0 ahv_cmp32_1
Csum SUM 0 5f
Ccarry CARRY 0 5f

* Apply the input vectors
* The state is 4*X1 + 2*X2 + X3, held 200 ns each in the order
* 0 1 2 3 4 5 6 7, 0 2 4 6 1 3 5 7, 0 1 3 2 6 7 5 4, 0
* so every state is entered from at least two others.
Vx1 X1 0 PWL(0 0
+ 800n 0 801n {vdd} 1600n {vdd} 1601n 0 2000n 0 2001n {vdd} 2400n {vdd} 2401n 0
+ 2800n 0 2801n {vdd} 3200n {vdd} 3201n 0 4000n 0 4001n {vdd} 4800n {vdd} 4801n 0)
Vx2 X2 0 PWL(0 0
+ 400n 0 401n {vdd} 800n {vdd} 801n 0 1200n 0 1201n {vdd} 1600n {vdd} 1601n 0
+ 1800n 0 1801n {vdd} 2000n {vdd} 2001n 0 2200n 0 2201n {vdd} 2400n {vdd} 2401n 0
+ 2600n 0 2601n {vdd} 2800n {vdd} 2801n 0 3000n 0 3001n {vdd} 3200n {vdd} 3201n 0
+ 3600n 0 3601n {vdd} 4400n {vdd} 4401n 0)
Vx3 X3 0 PWL(0 0
+ 200n 0 201n {vdd} 400n {vdd} 401n 0 600n 0 601n {vdd} 800n {vdd} 801n 0
+ 1000n 0 1001n {vdd} 1200n {vdd} 1201n 0 1400n 0 1401n {vdd} 1600n {vdd} 1601n 0
+ 2400n 0 2401n {vdd} 3200n {vdd} 3201n 0 3400n 0 3401n {vdd} 3800n {vdd} 3801n 0
+ 4200n 0 4201n {vdd} 4600n {vdd} 4601n 0)

.control
set num_threads=1

* Trapezoidal ringing leaves up to a few hundred nA of noise on the supply
* current after each edge, so use gear integration to read the static current.
option method=gear

* Run all vectors
tran 0.5n 5000n 0 0.5n
linearize

* Write each state's levels 2 ns before the next edge
echo "step x1 x2 x3 sum carry xor12 xnor12 vpwr idd" > swing_levels.txt
let row = 0
while row < 25
  let index = (row + 1) * 400 - 4
  let level_x1 = v(x1)[index]
  let level_x2 = v(x2)[index]
  let level_x3 = v(x3)[index]
  let level_sum = v(sum)[index]
  let level_carry = v(carry)[index]
  let level_xor = v(xdut.xor12)[index]
  let level_xnor = v(xdut.xnor12)[index]
  let level_vpwr = v(vpwr)[index]
  let current = -i(vsupply)[index]
  echo "$&row $&level_x1 $&level_x2 $&level_x3 $&level_sum $&level_carry $&level_xor $&level_xnor $&level_vpwr $&current" >> swing_levels.txt
  let row = row + 1
end
.endc

.end
