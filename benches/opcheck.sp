* OPERATING-POINT CHECK
* The input nodes and the replica gate are held by pA currents, and abstol is raised for the kit's
* resistors, so nothing in the solver checks their KCL. The point that Newton accepts is printed for
* the post script to bound, and a short transient from it must leave it where it is. Every channel
* bench includes this block ahead of its own, with the channel at xbench.xchannel.

* SOLVER AID
* Newton starts the nodes behind tera-ohm elements at mid-rail, where the circuit holds them. Started
* from vss, gmin and source stepping both failed at some ss mismatch samples, and the transient
* fallback left vc at the top of the servo's range with the inputs pulled low.
.nodeset v(xbench.xchannel.inp)={vdd/2} v(xbench.xchannel.inn)={vdd/2} v(out)={vdd/2}
+ v(xbench.xchannel.xservo.gate)={vdd/2}
.control
op
let op_vdd_v = v(vdd)
let op_inp_mv = 1000 * (v(xbench.xchannel.inp) - v(vref))
let op_inn_mv = 1000 * (v(xbench.xchannel.inn) - v(xbench.xchannel.inp))
let op_out_mv = 1000 * (v(out) - v(vref))
let op_replica_mv = 1000 * (v(xbench.xchannel.xservo.gate) - v(vref))
let op_vc_v = v(xbench.xchannel.vc)
let op_servo_tail_v = v(xbench.xchannel.xservo.xamp.tail)
echo "op_vdd_v = $&op_vdd_v"
echo "op_inp_mv = $&op_inp_mv"
echo "op_inn_mv = $&op_inn_mv"
echo "op_out_mv = $&op_out_mv"
echo "op_replica_mv = $&op_replica_mv"
echo "op_vc_v = $&op_vc_v"
echo "op_servo_tail_v = $&op_servo_tail_v"
set op_out = "$&op_out_mv"

* STILLNESS
tran 100u 20m
let last = length(time) - 1
let inp_trace = v(xbench.xchannel.inp)
let out_trace = v(out) - v(vref)
let replica_trace = v(xbench.xchannel.xservo.gate)
let vc_trace = v(xbench.xchannel.vc)
let still_start_out_mv = 1000 * out_trace[0] - $op_out
let still_inp_uv = 1e6 * (inp_trace[last] - inp_trace[0])
let still_out_mv = 1000 * (out_trace[last] - out_trace[0])
let still_replica_uv = 1e6 * (replica_trace[last] - replica_trace[0])
let still_vc_mv = 1000 * (vc_trace[last] - vc_trace[0])
echo "still_start_out_mv = $&still_start_out_mv"
echo "still_inp_uv = $&still_inp_uv"
echo "still_out_mv = $&still_out_mv"
echo "still_replica_uv = $&still_replica_uv"
echo "still_vc_mv = $&still_vc_mv"
.endc
