# 225u/3u pair put vc past the servo's range at ff with iref at 0.9

A 225u/3u pair (675 um2) met the noise row at every corner with the extracted core (5.85 uVrms at ff) and
passed sign-off. At the crossing of ff with the reference current at 0.9 of nominal (make plots, the
ac bench on the all-schematic netlist), the operating-point check failed with vc at 0.830 V against the
servo's range of 0.811 V.

## Cause

The wider pair at low Vsg leaves a net gate current close to the sinks' own leakage. A smaller tail
lowers Vsg further, the servo must cut the sinks almost off, and vc rises to the top of the amplifier's
range. Sinks of a quarter of the area still left vc only 1 mV inside the range there.

## Fix

The pair went to 200u/3u (600 um2). vc is 0.782 V at that crossing and 0.738 V at ff, and the noise at ff
is 5.91 uVrms with the extracted core (doc/sizing.md).

That fix left vc only 29 mV under the top of the range at the same crossing. The sinks then went to
w=2u l=20u ng=2, whose drain junction leaks 2.1 pA at ff against 8.5 pA before, so that their channel
carries the gate current and vc stays at least 109 mV inside the range at every crossing with the
extracted core (doc/sizing.md, "Sinks and the servo's range", and doc/crossings.md).
