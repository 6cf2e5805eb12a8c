krespikeamp OTA loop gain, broken at the OTA output
.include circuits/krespike_input.sp
.include circuits/krespike_ota_core.sp
.include circuits/krespike_ota.sp
.include circuits/krespike_servo.sp
.include circuits/krespike_bias.sp
.include circuits/krespike_midrail.sp
.include circuits/krespike_channel.sp
.include benches/parts.sp

* The loop is opened by a series voltage injection between the OTA output and its loads. The OTA
* output impedance is far below that of the feedback capacitor and the multiplexer, so the voltage
* ratio is the loop gain.
vdd vdd 0 {vdd}
vsite site 0 dc 0
vbath bath 0 dc 0
Xsite site electrode 0 krespike_bench_electrode
Xbath bath reference 0 krespike_bench_electrode
Xbias iref vbp vbpc vbn vdd 0 krespike_bias
Xmidrail vref vbn vdd 0 krespike_midrail
Xinput electrode reference inp inn out vref vc 0 krespike_input
Xota inp inn drive vbp vbpc vdd 0 krespike_ota
Xservo vref vc vbp vdd 0 krespike_servo
Xiref iref vdd 0 krespike_bench_iref
Xmux out sample vdd 0 krespike_bench_mux
vinject out drive dc 0 ac 1

.control
op
ac dec 20 1 100meg
let loop = -v(drive) / v(out)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_gain when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity_gain
meas ac loop_1k find loop_db at=1k
let margin = 180 + phase_at_unity
echo "phase_margin_deg = $&margin"
echo "unity_gain_hz = $&unity_gain"
echo "loop_gain_1k_db = $&loop_1k"
.endc
.end
