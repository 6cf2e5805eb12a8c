# Back-to-back pseudo-resistors let the inputs drift

The first pseudo-resistors were two back-to-back pairs of diode-connected PMOS. At ff the operating
point put inp 0.25 V below vref.

## Cause

In a back-to-back pair one device is always reverse connected. It passes only its off current (below
1 pA at tt) until its drain junction turns on near 0.5 V. A residual of a few pA between gate current
and sink current therefore moves the input node by hundreds of mV before the string conducts it.

## Fix

Each of the four stages is two diode-connected PMOS in antiparallel, each in its own well on its
source. A stage conducts either sign exponentially, so a residual of a few pA costs a few UT per stage.
The string's zero-bias resistance is 5 GOhm at ff and 70 C and 150 GOhm at tt (w=0.3u l=4u, DC sweep
of the string, schematic). The price is that this resistance follows the off current of the devices
over corners, which is what sets f_low at ff.
