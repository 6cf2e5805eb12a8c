# Released operating point not found at ff with the settle pmos wells on vdd

With the first cut of the settle gates, the array_noise deck's second run (settle released, started from
the held point) found no operating point at ff, while tt converged.

## Cause

Each settle gate's pmos had its well on vdd, so its p+ diffusion on inp (and on inn) was reverse biased
by about vdd / 2. At 70 C that junction leaks a few pA into the input, against the nmos diffusion that
leaks to vss. On a node behind tera-ohm units the two leakages set the DC level, and their balance
depends on inp itself, so Newton started from the held point (inp at vref) had to move inp across
the units' steep region from a point that the leakages did not support. That reading of the cause is
ours and was not isolated by a run of its own. The pseudo-resistor units already put their wells on the
far side, for their own leakage.

## Fix

Each pmos well sits on its gate's far side: vref for the inp gate and settle_tap for the inn gate
(circuits/krespike_input.sp). The p+ diffusion on the input is then held near zero bias while the gate
is open, so the pmos leaks nearly nothing into inp and inn, and the two sides stay matched. The
released run converged at tt, ss and ff. array_noise read 5.05, 4.65 and 5.58 uVrms, and the channel's
noise at ff, 1.08 V, 5.341 uVrms at 40 dB and 5.351 at 34 dB (signoff sim noise, extracted core,
schematic input block).
