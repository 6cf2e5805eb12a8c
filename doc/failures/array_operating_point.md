# Operating point of the array fell back to a transient

The first array bench (eight sites, shared bias, both mid-rails, the multiplexer, the d_cosim sequencer
and the ADC model) found no operating point at tt. Dynamic gmin stepping, true gmin stepping and source
stepping all failed, and the transient fallback left inp of every site near 20 mV instead of at vref.
The bench rejects such a point, so no figure came out.

## Cause

Three things were found by cutting the deck down, one operating point at tt each:

- Under reset every gate is open, so the line hung on off switches alone, and the ADC's capacitor did
  too once its flip-flop came up in the hold state. A copy with the sequencer replaced by sources
  and one site converged only once both nodes had 1 GOhm to a fixed level.
- The ADC model's flip-flop had two stable states at the operating point, because its reset follows
  clk and the clock started low. Every copy with the flip-flop live failed, and every copy with the
  clock starting high (flip-flop held reset) converged.
- With eight sites and those two fixed, dynamic gmin stepping still failed at the default limit of
  100 iterations a step, where two, four and six sites converged. With itl1 = 2000 it converged.
  With site 0's gate closed (the array_noise deck) it failed again until the shared bias lines had a
  nodeset near their own levels.

Neither the sites nor the multiplexer had a fault. Every converged copy gave the same channel operating
point as the single-channel benches (inp about 4.8 mV below vref, out within 3 mV of vref at tt).

## Fix

All of it is in the benches, none in the circuits:

- The ADC model has an input bias of 1 GOhm to mid-rail on the line and on its capacitor
  (benches/parts.sp). That moves the held level by at most 16 uV over a 312 ns hold at 0.1 V.
- The array deck's clock starts high, so the flip-flop is reset at the operating point.
- benches/array_solver.sp sets itl1 = 2000 and a nodeset for the line, the ADC's capacitor and the
  servo's replica gate next to the channel benches' nodeset of inp, inn and out at mid-rail. Each deck
  sets its own gmin steps (below): a tenth in the array deck with KLU, a third in the noise deck with
  the sparse solver. krespike/arraynoise.py gives the closed-gate noise deck a nodeset of every node from
  the open-gate point. The post script bounds the point that Newton accepts at every site, as the
  channel benches do.

## Time reversal in the Icarus shim

With the operating point found, the array bench at ss ended its 2 ms but printed "Error: time reversal
... in Icarus Shim VPI" 11 times (44 times once the wrapper delayed the sequencer's outputs by 1 ns),
which voids the run. tt and ff printed none. The figures of the ss run, read from its raw file outside
sign-off, were sane (gate gap 311 ns, every site's gain 39.52 to 39.85 dB), so no output was lost, but
the run does not count.

d_cosim runs Icarus only at the end of an accepted step. When that step ran past a clock edge at which
the sequencer's outputs move, d_cosim cut the step back to just after the edge, ngspice stepped again
from the last accepted point before it, and Icarus, already at the edge, saw an earlier time.

The deck now puts a step end on both edges of periods 1, 2 and 8 of every slot (three pulse sources
that load nothing), the only edges at which an output moves, and the wrapper passes the outputs on at
once, leaving d_cosim's own 1 ns output delay.

## The KLU solver at ss

The array bench took 30.8 minutes a corner in CI at commit 89fdeed, the whole of CI 31.8 minutes. The
KLU solver took the same steps in 73 % of the time (the first 200 us at tt: 10,851 against 10,855
accepted points, 92 against 127 s). In CI at commit a49223e, with KLU and the gmin steps of a third
that array_solver.sp then set for both decks, the ss run failed: dynamic gmin stepping, true gmin stepping and source stepping
failed, the point fell back to a transient op, and the post rejected it (inp 541 mV from vref). tt and
ff converged and met their bounds.

The ss point is on a knife's edge in the solver: the sparse solver converges there in steps of a third
and not of a tenth, KLU in steps of a tenth and not of a third, and the same ss deck cut to 1 us of
transient converged by plain Newton with either. With KLU and steps of a tenth (gminfactor = 10 in
benches/array.sp only), the operating point of the full deck converged by dynamic gmin stepping at all
three corners, inside the post's bounds: inp within 2.2, 4.9 and 6.5 mV of vref at ss, tt and ff, inn
within 0.04 mV of inp, out within 1.7, 3.1 and 11.1 mV of vref, the levels of the channel benches.
Those points were read from the decks' first printed solution, each run stopped after it. A nodeset of
every node from a stored point would take the edge away; it is not built, as the array deck runs the
sequencer once and has no earlier point of its own.
