# OTA loop in settle at 52 degrees with 2 MOhm in the inn path

The plan put about 2 MOhm of rhigh in series with the inn settle gate and expected 55 to 63 degrees of
phase margin at 40 dB. The loop bench with settle high read 52 degrees at ff (40 dB), under the 55 degree
limit of settle_phase_margin.

## Cause

The plan's estimate is a small-signal model of the loop with the tap as an ideal source, and the
margin falls as the series resistance falls (0.35 MOhm gives about 38 degrees at ff). In the circuit
the tap is the 9 + 1 MOhm divider, and the pair's gate and the resistor's body load inn and the settle
node. The difference between the model and the loop bench was not traced element by element. The
resistor was sized on the loop bench at ff, where gm is highest and the margin least.

## Fix

XRsettle is 3.5 MOhm (rhigh, 0.5u by 1183u). The loop then reads 66.9, 71.7 and 60.1 degrees at tt, ss
and ff at 40 dB, and 77.3, 80.0 and 73.2 at 34 dB (loop bench, settle = 1). The slower inn path costs
little: settle_recovery is 0.13 to 0.27 ms at 40 dB and 0.16 to 0.31 ms at 34 dB against the 1 ms limit.
The planted fault settle_resistor_length_mistyped (the length typed as 118.3 um, 0.35 MOhm) fails
settle_phase_margin.
