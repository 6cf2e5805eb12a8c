krespike mid-rail follower loop gain
.include circuits/krespike_midrail.sp
.include circuits/krespike_bias.sp
.include benches/parts.sp

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Xiref iref vdd 0 krespike_bench_iref

* BIAS
Xbias iref vbp vbpc vbn vdd 0 krespike_bias

* DIVIDER AND TAP FILTER
* Same devices as inside krespike_midrail. The tap is kept because the pair
* couples the tail node into this high-impedance input.
XR1 vdd tap 0 rhigh w=1u l=424u
XR2 tap 0 0 rhigh w=1u l=424u
XC1 tap 0 cap_cmim w=32u l=32u

* FOLLOWER WITH THE LOOP BROKEN AT ITS INVERTING INPUT
Xfollower tap fb out vbn vdd 0 krespike_midrail_follower
Vinject out fb dc 0 ac 0
Iinject 0 fb dc 0 ac 0

* LOAD ON VREF
* One channel's feedback capacitors and wiring, or a row's follower_load (the array's eight sites)
.param follower_load=2p
Cload out 0 {follower_load}
Cwire out 0 5f      ; wire estimate

.control
op

* Middlebrook's two injections. The pair gate is not a light load on the output
* at the crossing, so the voltage ratio alone reads about 9 degrees high.
alter @Vinject[acmag] = 1
alter @Iinject[acmag] = 0
ac dec 40 0.1 10g
let voltage_ratio = -v(out)/v(fb)
set voltage_plot = $curplot

alter @Vinject[acmag] = 0
alter @Iinject[acmag] = 1
ac dec 40 0.1 10g
let current_ratio = -i(Vinject)/(1 + i(Vinject))

let tv = {$voltage_plot}.voltage_ratio
let ti = current_ratio
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)

* A failed meas keeps the old vector, so every result starts at a value that
* the checks below reject.
let low_gain_db = -1000
let crossing_hz = -1
let crossing_phase_deg = 1000
meas ac low_gain_db find gain_db at=0.1
meas ac crossing_hz when gain_db=0 fall=1
meas ac crossing_phase_deg find phase_deg when gain_db=0 fall=1

if low_gain_db <= 0
  echo "Error: loop gain below 0 dB at 0.1 Hz"
  quit 1
end
if crossing_hz <= 0
  echo "Error: no unity-gain crossing"
  quit 1
end
if crossing_phase_deg > 360
  echo "Error: no phase at the unity-gain crossing"
  quit 1
end

let phase_margin_deg = 180 + crossing_phase_deg
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_hz = $&crossing_hz"
echo "dc_loop_gain_db = $&low_gain_db"
.endc
.end
