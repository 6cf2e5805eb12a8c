# The bench's reference electrode set the band

Every channel bench drove the reference input through a copy of the site electrode model, and the
channel met its rows with it (f_H of 5.81 to 6.83 kHz in the sign-off run at commit c33376a,
extracted core). The probe has one large reference shared by its sites. With that reference in place
of the copy, an all-schematic deck at commit 85f3bd5 read 41.21 to 41.27 dB and f_H 10.9 to 13.6 kHz
at tt, ss, ff and ff at 1.08 V, outside both the gain and the upper_corner rows.

## Cause

The reference side's Cin is part of the gain-setting network, because inn is a virtual ground. The
copy's 110 kOhm of sealing and spreading resistance in series with that 140 pF Cin put a pole at
10.3 kHz into the closed-loop gain, and the amplifier's own corner, gm1 beta / (2 pi Cc) with Cc at
3.5 pF, sat at 10.9 to 13.6 kHz. The two together made the band edge of 5.8 to 6.8 kHz, so half of
the band belonged to the bench. The copy's 1 nF double layer against the same Cin also took about
1.1 dB off the gain, and Cf had been made smaller to make up for it. With a site model on both inputs
the band moved with the site's sealing resistance as well, and held only between about 60 and
130 kOhm.

## Fix

Every channel bench except cmrr drives the reference input through the shared reference, the site
model with every resistance divided by 1000 and every capacitance multiplied by 1000 (about 193 Ohm at
1 kHz). The cmrr bench keeps the site model on both inputs, so that its figure is the channel's own
rejection. The channel was recentred on the amplifier (doc/sizing.md):

- Cf1, Cf2 and their copies on inp went from 1.2 pF (28.3 um) to 1.37 pF (30.25 um).
- Cc and Cc2 went from 3.5 pF (48 um) to 7.4 pF (70.1 um).
- The wire estimates on out and on Cc2's plate include the bottom plates of Cc (147 fF) and Cf1.

`signoff run signoff/krespikeamp.toml` at commit 1a06acd (extracted core) met every channel row:

| figure | 40 dB | 34 dB |
|---|---|---|
| gain (dB) | 39.97 to 40.07 | 33.96 to 34.06 |
| f_H (Hz) | 5751 to 6983 | 5780 to 7005 |
| f_H, site sealing at 10 kOhm (Hz) | 5670 to 6788 | |
| f_H, site sealing at 300 kOhm (Hz) | 5919 to 7437 | |
| gain, site double layer at 0.5 nF (dB) | 39.93 to 40.05 | |
| OTA phase margin (deg) | 82.9 to 85.0 | 84.7 to 86.1 |
| noise at ff, 1.08 V (uVrms) | 5.336 | 5.341 |

The OTA phase margin was about 120 degrees before, because the reference's resistance had put a zero
near 10 kHz into the loop. Three project rows now hold the band against the site electrode at every
corner: upper_corner_site_10k, upper_corner_site_300k and gain_site_0n5.

## Status

Fixed. With the reference pole gone, f_H follows iref in full, so the crossings at iref 0.9 and 1.1
set Cc. As built they read 5237 Hz at ss and 7643 Hz at ff (doc/crossings.md). With the site's sealing
resistance at 300 kOhm as well, ff at iref 1.1 reads 8157 Hz, a case outside the rows that is listed
in signoff/pending.
