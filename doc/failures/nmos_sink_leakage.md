# NMOS gate-current sinks leak more than the gate current

The first input network carried the pair's gate current out of inp and inn through subthreshold
sg13_lv_nmos sinks gated by vc. At the operating point the servo drove vc to vss and the inputs still
sat near 0 V.

## Cause

A single sg13_lv_nmos of w=1u l=10u with its drain at vdd/2 draws 140 pA at tt and 1.4 nA at ff with
its gate at vss (single-device DC sweep, schematic). The sinks must carry 5 to 100 pA, so the servo
ran out of range before the sink current came down to the gate current.

## Fix

The sinks are sg13_lv_pmos, source and well on the input node, drain at vss. The same w=1u l=10u device
carries 5 pA with vc at 0.52 V (tt), 0.37 V (ss) and 0.72 V (ff), all inside the servo's output range,
and its current falls below 1 pA as vc rises past the input.
