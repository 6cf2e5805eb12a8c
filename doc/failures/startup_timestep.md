# Start-up transient stopped at ss with the 675 um2 pair

After the pair was redrawn at 225u/3u, the start-up bench at ss_1v08_0C with the extracted core stopped
6.3 us into the 100 us supply ramp with "Timestep too small", naming the site electrode's seal node. The
all-schematic netlist ran through at the same corner.

## Cause

ngspice takes its first timestep from the printing step of the tran line, which was 10 us. With every
node at zero and the supply at 70 mV, the extracted core's 36 pair fingers with their own junction areas
and the large dummy junction on cs put the solver on a step that it then could not cut its way out of.
The circuit itself had no fault: the same netlist starts from a finer first step, and the schematic
starts from either.

## Fix

The bench's printing step is 1 us (tran 1u 4 0 1m), so the ramp is entered finer. The maximum step of
1 ms is unchanged, and the bench's run time is unchanged (about 2 s per corner). The start-up row then
reads 0.05 to 0.16 mV of drift at the three corners.
