# Net gate current of a short input pair reverses at ff

With the pair at W = 1000 um and L = 1 um the net gate current left the gate at tt and ss but entered it
at ff, where it reached -437 pA with the drain at 0.2 V. A one-way sink cannot carry a current that
changes sign between corners.

## Cause

The gate current has a source-side part that leaves the gate and a drain-side part that enters it
whenever the drain sits below the gate. The drain-side part is an overlap current and scales with W,
the source-side part with W L and Vsg. At ff the pair's Vsg is only 0.18 V, so a short, wide device is
dominated by the drain side. The device grid at ff (drain at 0.4 V) shows the net going from
-0.374 pA/um2 at L = 0.5 um to +0.118 pA/um2 at L = 4 um, both at 1000 um2 and 2 uA.

## Fix

The pair is 250 um by 4 um. Its net gate current leaves the gate at every corner for drain voltages
down to 0.2 V (single-device sweeps at tt, ss and ff), and the area sweep puts this point within
0.1 uVrms of the best served point.
