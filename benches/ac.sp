krespikeamp ac response, site source to output
.include circuits/krespike_input.sp
.include circuits/krespike_settle_drive.sp
.include circuits/krespike_ota_core.sp
.include circuits/krespike_ota_stage2.sp
.include circuits/krespike_ota.sp
.include circuits/krespike_servo.sp
.include circuits/krespike_bias.sp
.include circuits/krespike_midrail.sp
.include circuits/krespike_foot_follower.sp
.include circuits/krespike_channel.sp
.include benches/parts.sp
.include benches/opcheck.sp

vdd vdd 0 {vdd}
vsite site 0 dc 0 ac 1
vbath bath 0 dc 0
vgain gain_drive 0 {gain_low*vdd}
Xbench site bath gain_drive out sample vref vdd 0 krespike_bench_site

.control
op
let tail_vsd = v(vdd) - v(xbench.xchannel.xota.xcore.cs)
echo "tail_vsd_v = $&tail_vsd"
let shift = 1000 * (v(xbench.xchannel.inp) - v(vref))
echo "input_shift_mv = $&shift"
let offset = 1000 * (v(out) - v(vref))
echo "output_offset_mv = $&offset"
let drains = 1000 * (v(xbench.xchannel.xota.d1) - v(xbench.xchannel.xota.xcore.d2))
echo "pair_drains_mv = $&drains"

* Conductance at inn: the sink's own source conductance against the two pseudo-resistor units.
let sink_gs = @n.xbench.xchannel.xinput.xsn.nsg13_lv_pmos[gm] + @n.xbench.xchannel.xinput.xsn.nsg13_lv_pmos[gds]
let unit_g0 = @n.xbench.xchannel.xinput.xmprn1.nsg13_lv_pmos[gds] + @n.xbench.xchannel.xinput.xmprn2.nsg13_lv_pmos[gds]
let gs_over_g0 = sink_gs / unit_g0
let unit_g0_ns = 1e9 * unit_g0
echo "gs_over_g0 = $&gs_over_g0"
echo "pseudo_g0_ns = $&unit_g0_ns"

ac dec 20 1e-4 1e6
write ac.raw v(out)
let gain = vdb(out)
meas ac gain_mid find gain at=1e3
meas ac gain_first find gain at=1e-4
let level = gain_mid - 3
meas ac f_low when gain=level rise=1
meas ac f_high when gain=level fall=last
echo "gain_db = $&gain_mid"

* A sweep that starts inside the band cannot show the lower corner, so no corner is printed then.
if gain_first < gain_mid - 10
  echo "f_low_hz = $&f_low"
else
  echo "ac sweep starts within 10 dB of midband, f_low_hz not printed"
end
echo "f_high_hz = $&f_high"
.endc
.end
