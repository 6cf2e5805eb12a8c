# Tight reltol made the operating point fall back to a transient

With `.option reltol=1e-4` on every run, the channel's operating point failed gmin and source stepping
at tt and ngspice fell back to a transient operating point, which every bench rejects.

## Cause

The input nodes and the pseudo-resistor strings sit behind tera-ohm resistances, and their currents are
pA. At reltol of 1e-4 Newton's convergence test on these nodes is not met within the stepping limits.

## Fix

The benches run with ngspice's default reltol of 1e-3. Transients use Gear integration.
