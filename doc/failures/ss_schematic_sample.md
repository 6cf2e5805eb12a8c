# False operating point at ss, mismatch sample 2, all-schematic netlist

With the pair at 200u/3u, the ac and thd benches at ss_1v08_0C, mismatch sample 2, on the all-schematic
netlist (`signoff sim signoff/krespikeamp.toml ac --schematic`) accept an operating point with inn 18.7 mV
above inp and out 288 mV above vref, after dynamic gmin stepping failed and true gmin stepping
completed. The operating-point check rejects that point, and the stillness transient that starts from it
stops at 0.5 ns with "Timestep too small". The rows lower_corner_mismatch, output_offset_ss and
thd_mismatch are therefore not measured on this netlist at ss.

The sign-off netlist, with the extracted core, finds the circuit's own point at the same sample (output
offset within 4.7 mV) and meets every row, and so do the other 29 samples of the all-schematic netlist.

## Cause

Not found yet. The point is not a state of the circuit: with out 288 mV high the OTA would drive out
down, and the transient cannot continue from it. The earlier ss failures of this kind
(doc/failures/ss_operating_point.md) came from too little conductance at the inputs. The 200u/3u pair
carries a smaller net gate current, so the sinks run closer to their own leakage at ss, which may leave
gmin stepping a flatter path to follow.

## Status

Open, and listed in signoff/pending under a project key. The sign-off rows are met.
