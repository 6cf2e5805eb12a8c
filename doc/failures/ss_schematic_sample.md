# False operating points at ss on the all-schematic netlist

At ss_1v08_0C some mismatch samples of the all-schematic netlist (`signoff sim signoff/krespikeamp.toml
ac --schematic`, and the same for thd) end their operating-point search with vc at the top of the servo's
range and the inputs pulled far below vref. Dynamic gmin stepping, true gmin stepping and source stepping
all fail, and ngspice falls back to a transient operating point. The benches' own check rejects that
point, so the three ss rows over samples are not measured on this netlist.

| design | failing samples, all-schematic, ss | point accepted |
|---|---|---|
| pair 200u/3u, Cin 100 pF (commit 2907be0) | ac and thd sample 2 | inn 18.7 mV above inp, out 288 mV above vref, after failed dynamic gmin stepping |
| Cin 140 pF with the 34 dB setting (commit 7f57139) | thd sample 10 | transient operating point, out 260 mV below vref, vc 0.93 V |
| sinks at w=2u l=20u ng=2 (commit 6ed04ec) | ac samples 3 and 10, thd sample 10 | transient operating point, out 250 to 340 mV below vref, vc 0.93 V |
| the same, with the nodeset below | ac sample 10, thd sample 10 | transient operating point, out 235 mV below vref, vc 0.93 V |
| Cf 1.37 pF, Cc 7.4 pF and the shared reference (commit 1a06acd, as built) | ac sample 10, thd sample 10 | transient operating point, out 165 to 211 mV below vref, inp 426 to 457 mV below vref, vc 0.93 V |

The sign-off netlist, with the extracted core, met every row at these samples until the sinks were made
smaller. Then its thd sample 1 at ss fell back in the same way (`signoff run signoff/krespikeamp.toml`
at commit ce994ff ended SIGNOFF FAIL on thd_mismatch), which made the aid below part of every bench. Which samples fail moves with every change to the netlist, because the
mismatch draws follow the device order, so the sample number itself means nothing.

## Cause

Not found. The accepted points are not states of the circuit: the stillness transient cannot continue
from them. Every input node is held by pA currents behind about 1 GOhm, and at ss and 0 C the gate
currents are smallest, so the system that Newton solves is close to singular along the servo's loop
through the replica gate. The schematic core carries about 20 % more overlap tunnelling current than
the extracted one (pre_layout = 1), which moves the balance.

## Aids tried on the failing samples (commit 6ed04ec and after)

| aid | result |
|---|---|
| .nodeset of vc at 0.3 V, below its level at every corner, in benches/opcheck.sp | thd sample 10 converged to its own point, but ac samples 1, 3 and 10 fell back, so it was not kept |
| .option gminsteps=100, srcsteps=100 or both | no change |
| .option rshunt=1e15 (0.5 fA at the inputs) | ac sample 3 converged, sample 10 did not |
| .option gmin=1e-15 | ac sample 10 converged, sample 3 did not |
| .nodeset of inp, inn, out and the replica gate at vdd / 2 | the sign-off netlist's thd sample 1 and the all-schematic ac sample 3 converged to their own points; all-schematic ac sample 10 and thd sample 10 did not. Kept in benches/opcheck.sp for every channel bench |
| that nodeset with .option gmin=1e-14 | ac sample 10 converged, sample 5 fell back in its place, so it was not kept |

The nodeset is the aid that every channel bench now uses alike, and the operating-point check still
bounds the point that Newton finds from it. With it, `signoff run signoff/krespikeamp.toml` meets every
sample row at every corner (commit c33376a). The failing all-schematic samples show one more thing: the
operating point that the stillness transient computes next, starting from the false point, is the
circuit's own (out within 1 mV of vref), so the circuit has its point there and the first solve misses it.

## The nominal all-schematic channel at ss, two-stage follower

With the mid-rail follower's second stage (added for the array), the THD sweep's all-schematic deck at
ss, nominal models (`make thd-sweep`, outside CI), failed in the same way: dynamic gmin stepping, true
gmin stepping and source stepping failed, and the transient fallback left inp 515 mV below vref and vc
at 0.93 V, which the operating-point check rejected. tt and ff converged. With gmin steps of a third
(.options gminfactor=3, copies of the deck, one op each) it converged to inp 1.05 mV below vref and out
0.53 mV from it; itl1 = 2000 alone did not. krespike/thdsweep.py now passes that option to its deck at
every corner, and the sweep's three corners pass the check (doc/thd_sweep.md). The cause is the one
above, not found. Steps of a third were not tried on the mismatch samples of the table.

## Status

Open, and listed in signoff/pending under a project key. The sign-off rows are met on the extracted
core.
