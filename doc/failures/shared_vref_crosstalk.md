# Crosstalk through the shared vref

The first array run at tt (extracted cores, the one-stage mid-rail follower of the channel, 40 pF on
vline) met the gain rows (site 0 at 39.95 dB, the worst site at 39.67 dB), but read crosstalk_db of
-25.9 dB against the row's -60 dB. Each site's samples carried the other sites' tones at -26 to -44 dB
in the pairwise fits.

## Cause

Every site's tap divider (9 + 1 MOhm rhigh from out to vref) returns (out - vref) / 10 MOhm into vref,
10 nA at a 0.1 V tone. The follower's output resistance is 1/gm of its pair, and a regression of vref on
the sum of the eight tap currents over the run gave 117 kOhm (a residual of 0.11 mV against 3.1 mV rms of
vref). So each tone put about 1.2 mV on vref. A site's held level against vref then moved by 0.47 of
vref (regression of each site's samples on vref at the hold, after its own tone). The capacitive paths
from vref into inp and inn are balanced, but the site electrode's impedance in series with Cin on inp is
not matched by the shared reference on inn, the same imbalance that sets the common-mode conversion of
-43 dB in the datasheet. With vref in the fit, the samples' residual fell from 0.6 to 1.3 mV rms to
22 to 67 uV, so vref carried all of the crosstalk. The line rail showed the same wander (its follower
took the line's resets at the same 117 kOhm), and a fit of each site's samples on the previous site's
sample gave coefficients of about 0.001, the level of the row.

None of this shows in the single channel, where the tap current only returns the channel's own signal.

## Fix

The follower got a second stage (circuits/krespike_midrail.sp). A PMOS common-source stage with a 2 uA
sink drives the output, the loop closes on the mirror diode's side of the pair, and a 25 pF Miller
capacitor sets a unity gain near 22 kHz. The pair's tail went from 1 to 0.25 uA so that the unity gain
stays under gm6 over the line rail's load. The closed-loop output impedance at 0.5 to 2 kHz is then
1/gm6 divided by the loop gain, a few hundred Ohm to a few kOhm in place of 117 kOhm. The line rail's
decoupling went from 40 to 80 pF, so a reset that returns 0.2 V from 2 pF moves vline by 5 mV. The
follower's loop is held at 55 degrees with one channel's 2 pF, the array's 45 pF on vref and the line
rail's 82 pF (rows follower_phase_margin, follower_phase_margin_array, follower_phase_margin_line, 59 to
80 degrees at the three corners). Each follower then drew 2.25 uA in place of 1 uA, and the channel's
power went from 14.7 to 16.5 uW at tt.

Attempt 3 below raised the output stage's sink to 4 uA and the line rail's decoupling to 160 pF, with
the line rail's row at 162 pF. The follower draws 4.25 uA, the mid-rail block 5.76 uA with its divider,
over the architecture's budget of 3 uA, and the channel alone 19.2 uW at tt (sign-off at commit
89fdeed, rows at 63 to 83 degrees). In the array one follower serves eight sites.

The tap divider could not be made ten times larger (about 37,000 um2 of rhigh a site) for the same
20 dB, and a follower copy for each site would have broken the one vref of the architecture.

## Attempts on the row

| attempt | change | crosstalk_db at tt |
|---|---|---|
| 1 | first cut, one-stage followers, 40 pF on vline | -25.9 |
| 2 | two-stage followers (2 uA output stage), 80 pF on vline | -59.5 |
| 3 | 4 uA output stage, 160 pF on vline, neighbouring sites' tones at least 300 Hz apart | -58.5 (ff -59.4) |

The circuits of attempt 3 read -58.2, -56.9 and -59.6 dB at tt, ss and ff in CI at commit 89fdeed,
and -58.1, -57.0 and -59.3 dB with the KLU solver in CI at commit e4fc2cf.

Runs: `signoff sim signoff/krespikeamp.toml array --corner C` at each attempt, extracted cores. After
attempt 3 the worst pairs are tones 100 to 150 Hz apart in frequency, not neighbours on the line. Each
site's samples keep 13 to 32 uV rms beyond its own tone and harmonics, mostly near 0.7 to 0.9 kHz, where
no tone lies. Regressions of that residual over the tt run explain little of it by vref, vc (which
carries 0.4 to 0.9 mV of the sites' tones through the sixteen sinks' gates) or the previous site's
sample. The pairwise fit of two tones 100 Hz apart over 1.8 ms has an error up to 3.8 times that of a
lone tone, so part of the reading may be the fit's own. Not tried yet: a run with one aggressor at a
time, which would separate the two, and filtering vc and vpr at each site, which the plan foresees.
The row stays in signoff/pending as measured and unmet.
