# Array bench outputs off level after reset's settle, with tones running

Once reset held settle for eight frames after rst_n rose, the array bench at tt stopped at the post
script's level check: several sites' out stood tens of mV from vref over the record, well outside what
their offsets give.

## Cause

The electrode tones ran from t = 0. While settle held inp at vref, each site's Cin charged to its tone's
instantaneous value, and at the release (323 us) that value stayed on Cin. inp then sat off its level by
the tone's value at release, up to 1 mV, which is up to 100 mV at out, and it decays only through the
inp pole (35 to 114 ms). This is the circuit's real behaviour: settle released during a signal leaves
the signal's value at that moment as an offset.

## Fix

In benches/array_surround.sp every tone starts at settle's release with zero phase, as a recording
starts after reset, so nothing is stored at the release. The records start at 0.45 ms (START_S in
krespike/array.py), after out has come back from the release, and the array bench runs 1.8 ms. The
datasheet's Modes section gives the stored-signal offset as a property of settle.
