# Start-up transient stopped at ss with the 675 um2 pair

After the pair was redrawn at 225u/3u, the start-up bench at ss_1v08_0C stopped 6 to 40 us into the
100 us supply ramp with "Timestep too small", naming the site electrode's seal node. Which netlist
stopped depended on the printing step: the extracted core at 10 us, the all-schematic netlist at 1 us, and
one or the other at 2 and 5 us. The log of the stopped runs also showed the tap divider's rhigh devices
warning that a terminal had passed their vmax.

## Cause

The project runs ngspice at abstol = 0.1 nA, because the kit's R3-CMC resistors otherwise hold the
operating point of the tap divider to a current step that the nodes behind tera-ohm elements never
settle to (signoff/krespikeamp.toml). During the first microseconds of the ramp the pseudo-resistor bias
is not up yet, so the inputs, the tap and the output hang on junction leakage alone. With KCL held only to
0.1 nA there, the accepted solution of those nodes wandered from step to step, far enough to push the
rhigh terminals past vmax, and the step control collapsed. The circuit itself had no fault: every run
that passed the ramp settled to the same level.

## Fix

The start-up bench sets abstol back to 1 pA in its own transient. Its operating point is the trivial one
at zero supply, so the R3-CMC flag that made the other benches raise abstol does not arise. With that
option the bench ran through the ramp at printing steps of 5 and 10 us on both netlists at all three
corners (signoff sim signoff/krespikeamp.toml startup, with and without --schematic), and keeps its
10 us step. A 1 us step still stopped once, on the all-schematic netlist at ss, and is not used.

## Again, with the shared reference

Once the channel had the probe's shared reference and Cc at 7.4 pF (commit 1a06acd), the start-up
bench stopped again with "Timestep too small" at the site electrode's seal node, 0.5 to 0.6 ms into the
run, while out slewed up from the low rail. It stopped on the all-schematic netlist at tt (`signoff sim
signoff/krespikeamp.toml startup --schematic`), and the sign-off netlist passed. A maximum step of
100 us instead of 1 ms made that case pass and stopped the sign-off netlist at ff instead, and printing
steps of 5 and 20 us each passed but moved the drift over the last second from 0.04 to 0.86 mV at tt.
So the figure was riding on the step control.

The bench now also sets reltol = 1e-4, which is known to help Gear integration through this kit's MOS
models. With it the bench ran through at printing steps of 5, 10 and 20 us on both netlists at all
three corners (18 runs), with the drift between 0.002 and 0.56 mV, inside its 1 mV row. The settle time
to 10 mV grew from about 0.5 s to 0.6 to 1.7 s with the new Cf and the shared reference, and the
datasheet gives the new figures.
