# No DC operating point at ss and 0 C

At ss_1v08_0C every bench of the whole channel fails gmin and source stepping, and ngspice falls back
to a transient operating point, which the post scripts reject. The fallen-back point is not the
channel's own: it leaves inp 0.52 V below vref, and ac then reads 27.5 dB. Nine of the ten mismatch
samples at ss fail the same way, and so does mismatch sample 6 at tt, in both ac and cmrr.

## Cause

At ss and 0 C the antiparallel pseudo-resistor strings have a zero-bias resistance near 10 TOhm (DC
sweep of the string, schematic), and the gate current, sink current and their replica are all below
30 pA. The input nodes are then held by conductances of order 1e-13 S, below the gmin that stepping
adds, so Newton's method cannot settle them, and the replica servo's high-gain loop adds a second such
node. The circuit itself does settle: the start-up bench at ss (100 us supply ramp, 4 s) ends with inp
3.5 mV below vref and the output drifting by 0.18 mV over its last second.

## Second look: where the DC point is lost

One-off decks at ss_1v08_0C (schematic, not kept in the repository) narrowed it further:

- One input device at the pair's bias (2 uA) returns about 20 pA of gate current into its gate, so
  the sinks have a current to cancel; the sign is the same as at tt.
- One sink device (source and well at 0.54 V) draws 20 pA at a gate of about 0.39 V. From a gate
  just above its source up to vdd it returns 0.1 to 0.6 pA into the input node through its gate, so
  currents of 1 to 40 pA need vc between about 0.36 and 0.48 V.
- With the servo replaced by a fixed vc, the channel's operating point converges at vc = 0.35 V and at
  no other of 0.30, 0.39, 0.42, 0.45 and 0.50 V. The point it finds has inp 25 mV below vref and the
  output at 0.23 V, 0.31 V below vref: the output's DC level is set by the small difference between
  the gate current and the sink current at inn, carried by a string of about 10 TOhm, so it moves by
  hundreds of millivolts for a fraction of a picoampere.
- Looser tolerances (reltol 1e-2, vntol 1e-4), a lower abstol, the KLU solver, Gear integration and
  more gmin steps do not converge either, and neither does ss at 37 C or at 1.2 and 1.32 V. tt at
  1.08 V and 0 C converges. A shunt option (rshunt) would load each string node and is not used.

So the failure is not one of numerical precision: at ss the output's DC level hangs on a sub-picoampere
residual through the strings, and Newton's method finds no stable point with the servo in the loop.
The circuit fix above (strings whose resistance tracks the corners less) stands, together with a DC
path that sets the output level, for example the servo sensing out against vref through the inn sink.

## Third look: a bias-tracked pseudo-resistor

The fix named above was drawn and tried in one-off copies of the channel (schematic, decks not kept in
the repository). Figures below are from those runs.

- Attempt 1, an ideal 50 GOhm resistor beside each string (inp to vref, inn to out): the ac bench at ss
  converges (gain 39.72 dB, f_low 3.0 Hz, f_high 5.50 kHz), f_low at ff rises from 38 to 41.9 Hz, and 6
  of 10 ss mismatch samples converge. 250 GOhm and above do not converge. This only shows how much
  conductance the input nodes need; an ideal resistor has no place in the product.
- Attempt 2, a transistor in place of the ideal resistor: one sg13_lv_pmos unit (w=0.15u l=40u) per
  input, gated from a diode of 640 such units at vref fed about 4 nA from six series NMOS on vbn, so
  its conductance is a PTAT current over UT. Its zero-bias conductance is 227, 246 and 281 pS at ss, tt
  and ff (1 pA injected, DC). Units of other widths than the diode's track far worse (1.3 to 5.9 nS for
  0.3u units against a 14u-finger diode). On the inn side the unit returns to a tap at a fifth or a
  tenth of the output swing, so that 200 mV at out puts 20 to 40 mV across it. With the strings removed
  and an ideal 9 + 1 MOhm divider for the tap, ac, noise, thd, servo_loop, follower_loop, cmrr, power,
  channel and startup converge at ss, tt and ff. With the divider at a tenth: input noise 4.32, 4.96
  and 6.25 uVrms at ss, tt and ff; THD 0.076, 0.075 and 0.073 %; f_low 3.1, 3.7 and 4.6 Hz; start-up
  drift at ss 0.07 mV; servo phase margin 133, 129 and 125 degrees; output offset over 10 ff mismatch
  samples -104 to +37 mV (sigma 35 mV). With an ideal 8 + 2 MOhm divider (a fifth): THD 0.16, 0.16 and
  0.15 %, f_low 8.7 Hz at ff, offset sigma 18 mV. The loop bench, whose 0 V injection source splits the
  OTA output from its loads, falls back at tt and ss; with the injection moved to the gate of the
  inverting input (Middlebrook's two injections) it converges at all three corners with a phase margin
  of 120 to 122 degrees.
- Attempt 3, with two antiparallel diode-connected units beside each pseudo-resistor unit for fast
  recovery from large steps, and the divider drawn in rhigh (w=0.5u, 8 + 2 MOhm, body on vss, vref or
  its own ends, one piece or five equal pieces, and 2.5 to 20 MOhm in all): the operating point falls
  back at tt and ss in every form, and at ff in some. The same circuit with ideal resistors of 7.9 to
  8.2 and 1.95 to 2.1 MOhm, with or without 160 Ohm contact resistors in series, converges at all three
  corners. One rhigh in either place is enough to fail. KLU, gmin of 1e-14 and 1e-15, abstol of 1e-14
  and 1e-15, pivrel of 1e-6, rshunt, 5000 iterations, no gmin stepping and no initial Newton step were
  tried on it at tt, and none converged; reltol of 1e-2 converged at tt and ff but not at ss. Source
  stepping stops at a fold near 82.5 % of the supply. A DC sweep of vdd from 0 V converges at every
  point but alternates between the settled state and states with vc at 0.72 to 0.89 V and the inputs
  0.07 to 0.3 V below vref. A 2 s transient started from such a state at tt returns to the settled
  state (servo within 50 ms, inputs within about 1 s), so these are not stable points of the circuit
  but points that Newton's test accepts.

## Fix: bias-tracked pseudo-resistors and a stiffer DC feedback

The antiparallel strings are gone. Each input is held by whole copies of a pseudo-resistor unit
(sg13_lv_pmos w=0.15u l=40u) gated from vpr, the gate of a 1280-unit diode at vref fed from vbn
(krespike_servo_pseudo), so the conductance follows a PTAT current and not the off-current. On inn the
units return to a tap at a tenth of out - vref on an rhigh divider of 9 and 1 MOhm. Three things were
needed beyond the third attempt above.

- abstol = 1e-10 for every bench ([spice] options of signoff/krespikeamp.toml). The R3-CMC rhigh flags
  non-convergence while its current changes by more than abstol between iterations, which a divider
  between nodes behind tera-ohm elements never settles to at 1 pA. This removes the flag that had lost
  the point at tt in the third attempt.
- Because abstol no longer checks the pA nodes, each channel bench prints its operating point and a
  20 ms transient from it (benches/opcheck.sp), and the post script fails the bench outside the bounds
  (replica gate within 10 mV of vref, inp within 30 mV, inn within 1 mV of inp, out within the offset
  budget of the supply, vc inside the servo's range, and small moves in the transient). On one ss sample
  ngspice converged directly to a point with inp 30 mV above vref, out 619 mV above vref and vpr at 67 mV,
  which the check rejects.
- Two units per side at 13 pA each (a 16 nA feed), about 1 nS per side. With less, the first Newton pass
  never converged and dynamic gmin stepping ended at a fold near 7 pS on some ss samples. Counted on 90
  mismatch samples (30 per corner, operating point only, all failures at ss): two units at 6.5 pA per
  side failed 4 to 7, one unit at 13 pA failed 2, two units at 13 pA with the tap at a twentieth failed
  3, and two units at 13 pA with the tap at a tenth failed none. The margin follows the conductance and
  the DC transresistance from a current at inn to out, N / g0 with N the tap ratio. Nodesets at
  mid-rail, rshunt, vntol, more gmin steps and noopiter each moved the failures to other samples and
  were not kept.

f_L is now 16 to 23 Hz over corners and mismatch, and every bench finds its point at every corner and
every mismatch sample of the sign-off run. The price is the units' noise, 1.2 uVrms for each of the four
at ff, against 0.9 uVrms at 0.25 nS.

## Status

Fixed. Every channel bench at tt, ss and ff and at every mismatch sample of `signoff run
signoff/krespikeamp.toml` reaches its operating point without the transient fallback and inside the
bounds of benches/opcheck.sp.
