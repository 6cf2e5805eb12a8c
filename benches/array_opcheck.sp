* OPERATING-POINT CHECK OF THE ARRAY
* The point that Newton accepts is printed for the post script to bound. Every array bench includes this
* block ahead of its own, with the array at xarray and the ADC's line and capacitor at line and held.

* SOLVER AID
* As in the channel benches, Newton starts the nodes behind tera-ohm elements at mid-rail. Under reset
* every gate is open, so the line and the ADC's capacitor start there too. With eight sites, dynamic
* gmin stepping needs more than the default 100 iterations at a step (six sites converged with them),
* and the shared bias lines start near their own levels (at tt, site 0's gate closed, gmin stepping
* failed without them and converged with them).
.nodeset v(xarray.inp0)={vdd/2} v(xarray.inn0)={vdd/2} v(xarray.out0)={vdd/2}
+ v(xarray.inp1)={vdd/2} v(xarray.inn1)={vdd/2} v(xarray.out1)={vdd/2}
+ v(xarray.inp2)={vdd/2} v(xarray.inn2)={vdd/2} v(xarray.out2)={vdd/2}
+ v(xarray.inp3)={vdd/2} v(xarray.inn3)={vdd/2} v(xarray.out3)={vdd/2}
+ v(xarray.inp4)={vdd/2} v(xarray.inn4)={vdd/2} v(xarray.out4)={vdd/2}
+ v(xarray.inp5)={vdd/2} v(xarray.inn5)={vdd/2} v(xarray.out5)={vdd/2}
+ v(xarray.inp6)={vdd/2} v(xarray.inn6)={vdd/2} v(xarray.out6)={vdd/2}
+ v(xarray.inp7)={vdd/2} v(xarray.inn7)={vdd/2} v(xarray.out7)={vdd/2}
+ v(xarray.xservo.gate)={vdd/2} v(line)={vdd/2} v(held)={vdd/2}
+ v(xarray.vbp)={vdd-0.4} v(xarray.vbpc)={vdd-0.62} v(xarray.vbn)=0.26 v(xarray.vc)=0.47
+ v(xarray.vpr)={vdd/2-0.23} v(vref)={vdd/2} v(xarray.vline)={vdd/2}

.control
option method=gear itl1=2000
op
let op_vdd_v = v(vdd)
echo "op_vdd_v = $&op_vdd_v"
let op_replica_mv = 1000 * (v(xarray.xservo.gate) - v(vref))
echo "op_replica_mv = $&op_replica_mv"
let op_vc_v = v(xarray.vc)
echo "op_vc_v = $&op_vc_v"
let op_servo_tail_v = v(xarray.xservo.xamp.tail)
echo "op_servo_tail_v = $&op_servo_tail_v"
let op_vline_mv = 1000 * (v(xarray.vline) - v(vref))
echo "op_vline_mv = $&op_vline_mv"
let op_inp0_mv = 1000 * (v(xarray.inp0) - v(vref))
echo "op_inp0_mv = $&op_inp0_mv"
let op_inn0_mv = 1000 * (v(xarray.inn0) - v(xarray.inp0))
echo "op_inn0_mv = $&op_inn0_mv"
let op_out0_mv = 1000 * (v(xarray.out0) - v(vref))
echo "op_out0_mv = $&op_out0_mv"
let op_inp1_mv = 1000 * (v(xarray.inp1) - v(vref))
echo "op_inp1_mv = $&op_inp1_mv"
let op_inn1_mv = 1000 * (v(xarray.inn1) - v(xarray.inp1))
echo "op_inn1_mv = $&op_inn1_mv"
let op_out1_mv = 1000 * (v(xarray.out1) - v(vref))
echo "op_out1_mv = $&op_out1_mv"
let op_inp2_mv = 1000 * (v(xarray.inp2) - v(vref))
echo "op_inp2_mv = $&op_inp2_mv"
let op_inn2_mv = 1000 * (v(xarray.inn2) - v(xarray.inp2))
echo "op_inn2_mv = $&op_inn2_mv"
let op_out2_mv = 1000 * (v(xarray.out2) - v(vref))
echo "op_out2_mv = $&op_out2_mv"
let op_inp3_mv = 1000 * (v(xarray.inp3) - v(vref))
echo "op_inp3_mv = $&op_inp3_mv"
let op_inn3_mv = 1000 * (v(xarray.inn3) - v(xarray.inp3))
echo "op_inn3_mv = $&op_inn3_mv"
let op_out3_mv = 1000 * (v(xarray.out3) - v(vref))
echo "op_out3_mv = $&op_out3_mv"
let op_inp4_mv = 1000 * (v(xarray.inp4) - v(vref))
echo "op_inp4_mv = $&op_inp4_mv"
let op_inn4_mv = 1000 * (v(xarray.inn4) - v(xarray.inp4))
echo "op_inn4_mv = $&op_inn4_mv"
let op_out4_mv = 1000 * (v(xarray.out4) - v(vref))
echo "op_out4_mv = $&op_out4_mv"
let op_inp5_mv = 1000 * (v(xarray.inp5) - v(vref))
echo "op_inp5_mv = $&op_inp5_mv"
let op_inn5_mv = 1000 * (v(xarray.inn5) - v(xarray.inp5))
echo "op_inn5_mv = $&op_inn5_mv"
let op_out5_mv = 1000 * (v(xarray.out5) - v(vref))
echo "op_out5_mv = $&op_out5_mv"
let op_inp6_mv = 1000 * (v(xarray.inp6) - v(vref))
echo "op_inp6_mv = $&op_inp6_mv"
let op_inn6_mv = 1000 * (v(xarray.inn6) - v(xarray.inp6))
echo "op_inn6_mv = $&op_inn6_mv"
let op_out6_mv = 1000 * (v(xarray.out6) - v(vref))
echo "op_out6_mv = $&op_out6_mv"
let op_inp7_mv = 1000 * (v(xarray.inp7) - v(vref))
echo "op_inp7_mv = $&op_inp7_mv"
let op_inn7_mv = 1000 * (v(xarray.inn7) - v(xarray.inp7))
echo "op_inn7_mv = $&op_inn7_mv"
let op_out7_mv = 1000 * (v(xarray.out7) - v(vref))
echo "op_out7_mv = $&op_out7_mv"
.endc
