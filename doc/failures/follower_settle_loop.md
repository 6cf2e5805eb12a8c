# Mid-rail follower at 45 degrees in the array with settle held

The follower's loop had only been held in its own bench, with 2, 45 or 162 pF on its output. The array
bench array_follower_loop, which opens the loop inside the whole array with every site's settle and
settle_inn held, read 54.99 degrees at tt, 69.09 at ss and 45.43 at ff against the 55 degree limit
(extracted OTA core, every other block from its schematic).

## Cause

With settle held, each site's inp gate ties its 140 pF Cin, with the site electrode behind it, to vref.
At the follower's crossing near 13 kHz the site electrode is about 110 kOhm, well above the gate's
resistance, so inp follows most of vref's motion. inn is held by its own Cin on the shared reference.
Each OTA therefore amplifies vref's motion, and its tap divider returned a tenth of its output swing
into vref through the 1 MOhm foot. Eight sites make a lagging admittance of the wrong sign on vref,
largest at ff. With the follower's loop opened, that network has a pair of right-half-plane poles near
3.8 kHz at ff, where the loop gain peaks at 47 dB and its phase rises by 180 degrees. The phase
unwrapped from 1 Hz then read 405 degrees, so the bench reads the margin as the angle's distance from
180 degrees at the crossing, and its step run shows that the closed loop is stable.

Two readings at ff separate the parts. With the feet of the eight tap dividers held at vref's DC level
through a 1 GOhm and 1 F filter, the loop read 67.4 degrees. The eight settle paths alone (gates, Cin
and electrodes, no OTA) read 65 degrees.

## Fix

The tap dividers' feet moved onto their own rail, vfoot, driven by krespike_foot_follower from vref.
Its pair, tail and mirror are the vref follower's, and its output stage has one vbn unit (1 uA) with
a 5 pF Miller capacitor. vref's motion still reaches every out, but the returned current no longer
reaches vref, and vfoot's own motion reaches inn only through the pseudo-resistors and the settle
path, both held by Cin.

Attempts, all at ff on copies of the sign-off netlist:

| attempt | vref loop (deg) | note |
|---|---|---|
| as built | 45.4 | |
| feet on an ideal vref at DC, grounded for AC | 67.4 | the bound that any fix at the feet can reach |
| feet on a second follower from the divider's tap | 67.2 | a full copy, 4.25 uA more, over the array's power |
| feet on a follower of vref, output stage 4u/1u at 1 uA | 67.4 | vfoot 1.04 mV above vref at tt, 9 mV at out |
| the same with the output stage at 1.5u/1u | 67.4 | Vsg matches the mirror's, vfoot within 0.25 mV of vref |

The last is built. In the sign-off run in CI at commit da7e767, follower_phase_margin_array_settle
reads 68.4, 75.4 and 67.4 degrees at tt, ss and ff, and foot_follower_phase_margin, the foot follower's
own loop in the same array, 64.0, 61.6 and 65.7 degrees near 100 kHz. The fix has its costs, all inside
their rows:

| figure | before (CI at 3420d8f) | after (CI at da7e767) |
|---|---|---|
| output offset over 10 samples, tt / ss / ff (mV) | -9.1 to 3.9 / -5.8 to 3.8 / -18.9 to -4.0 | -12.0 to 16.1 / -7.2 to 11.9 / -15.0 to 0.4 |
| channel power at tt (uW) | 19.2 | 21.0 |
| array power per site at tt (uW) | 7.49 | 7.71 |
| array crosstalk, tt / ss / ff (dB) | -75.5 / -72.8 / -79.1 | -73.3 / -71.7 / -76.1 |
| the IP's own share at tt, reference scaled by 10^6, outside CI (dB) | -80.9 to -83.2 (5587515) | -94.5 to -102.3 |

vfoot's offset from vref reaches out nine times over, which widens the offset spread. The returns had
also been the IP's main crosstalk path: off vref, its share fell by about 14 dB, and it no longer
partly cancels the electrodes' share of -72.5 dB, so the row reads 1 to 3 dB closer to that share.
