# No DC operating point at ss and 0 C

At ss_1v08_0C every bench of the whole channel fails gmin and source stepping, and ngspice falls back
to a transient operating point, which the post scripts reject. The fallen-back point is not the
channel's own: it leaves inp 0.52 V below vref, and ac then reads 27.5 dB. Nine of the ten mismatch
samples at ss fail the same way, and so does mismatch sample 6 at tt, in both ac and cmrr.

## Cause

At ss and 0 C the antiparallel pseudo-resistor strings have a zero-bias resistance near 10 TOhm (DC
sweep of the string, schematic), and the gate current, sink current and their replica are all below
30 pA. The input nodes are then held by conductances of order 1e-13 S, below the gmin that stepping
adds, so Newton's method cannot settle them, and the replica servo's high-gain loop adds a second such
node. The circuit itself does settle: the start-up bench at ss (100 us supply ramp, 4 s) ends with inp
3.5 mV below vref and the output drifting by 0.18 mV over its last second.

## Status

Not fixed. The rows that need an operating point at ss stay on the pending list. Starting guesses on
every high-impedance node taken from the end of the start-up run, more iterations, a lower gmin and
skipping the plain Newton step were each tried on the ac bench at ss and none converged. The fix we
expect to work is in the circuit: bias the pseudo-resistor devices from a replica so that their
resistance follows temperature and process far less than a diode-connected device does, which also
lowers the 38 Hz f_low at ff.
