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

## Second look: where the DC point is lost

One-off decks at ss_1v08_0C (schematic, not kept in the repository) narrowed it further:

- One input device at the pair's bias (2 uA) returns about 20 pA of gate current into its gate, so
  the sinks have a current to cancel; the sign is the same as at tt.
- One sink device (source and well at 0.54 V) draws 20 pA at a gate of about 0.39 V. From a gate
  just above its source up to vdd it returns 0.1 to 0.6 pA into the input node through its gate, so
  currents of 1 to 40 pA need vc between about 0.36 and 0.48 V.
- With the servo replaced by a fixed vc, the channel's operating point converges at vc = 0.35 V and at
  no other of 0.30, 0.39, 0.42, 0.45 and 0.50 V. The point it finds has inp 25 mV below vref and the
  output at 0.23 V, 0.31 V below vref: the output's DC level is set by the small difference between
  the gate current and the sink current at inn, carried by a string of about 10 TOhm, so it moves by
  hundreds of millivolts for a fraction of a picoampere.
- Looser tolerances (reltol 1e-2, vntol 1e-4), a lower abstol, the KLU solver, Gear integration and
  more gmin steps do not converge either, and neither does ss at 37 C or at 1.2 and 1.32 V. tt at
  1.08 V and 0 C converges. A shunt option (rshunt) would load each string node and is not used.

So the failure is not one of numerical precision: at ss the output's DC level hangs on a sub-picoampere
residual through the strings, and Newton's method finds no stable point with the servo in the loop.
The circuit fix above (strings whose resistance tracks the corners less) stands, together with a DC
path that sets the output level, for example the servo sensing out against vref through the inn sink.

## Status

Not fixed. The rows that need an operating point at ss stay on the pending list. Starting guesses on
every high-impedance node taken from the end of the start-up run, more iterations, a lower gmin and
skipping the plain Newton step were each tried on the ac bench at ss and none converged. The fix we
expect to work is in the circuit: bias the pseudo-resistor devices from a replica so that their
resistance follows temperature and process far less than a diode-connected device does, which also
lowers the 38 Hz f_low at ff.
