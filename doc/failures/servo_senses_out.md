# A servo that senses out cannot set the sink current

The plan set vc from the error between out and vref. With matched pseudo-resistors the gate current
Ig and the sink current Is shift inp and inn by the same drop, and the OTA forces inn to inp, so out
equals vref for every vc. The loop has no error signal, and with mismatch its sign varies from chip to
chip.

## Fix

The servo closes on a replica outside the signal path (krespike_servo_replica). Half of one input
device runs at the pair's current density from one bias unit, with half of the mirror diode as its
load, so its source, drain and gate sit where the pair's do. Its gate node integrates replica gate
current less a half-size replica sink, and an amplifier holds that node at vref by moving vc. Both
input sinks take the same vc. The replica's gate current matched the real input to within 0.1 pA at tt
and ff with both gates held at vdd/2 (schematic DC sweep of vc).

A first replica built from narrower fingers than the pair and the load gave 3.5 times the gate current
per finger, because narrow devices sit at another threshold and drain voltage. Every replica device is
now a whole number of the real device's fingers.
