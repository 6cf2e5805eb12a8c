# array_noise lost its released operating point with the stage extracted or Cin in units

Two changes of the site each took away array_noise's released operating point (settle open, started
from the held point), while the held point still converged and the array bench itself ran:

- krespike_ota_stage2 extracted in all eight sites (capacitance only): ff failed, tt and ss converged.
- Each Cin drawn as 25 cap_cmim units of 55.9 um (117.4 pF) for the kit's MIM rules: tt, ss and ff all
  failed, with vpr fed 12 nA or 16 nA. The array bench at ss met every row with the same units.

Each failure is dynamic and true gmin stepping, then source stepping, then a transient that stopped
with 'timestep too small'.

## Cause

Not found. Neither change alters the DC circuit of a site beyond device geometry (the extraction's
pre-layout flag) and, for the units, 55 mOhm in series with each unit's plate inside the kit's cap_cmim.
The released point holds sixteen inputs behind tera-ohm elements, and the sparse solver reaches it only
from a nearby start, so a change of node count or ordering can lose it. The units put 400 conductances
of 18 S beside those nodes, which is our leading suspect for that case. In the channel benches the same
units made the stillness check's trapezoidal transient draw inp away by about 7 uV/ms at tt, which gear
removed.

## Attempts

Each on the released run of the units case at tt, or of the extracted stage at ff, from the held
point's files (ngspice 45, sparse solver):

| attempt | result |
|---|---|
| nodesets of the held point without the units' inner nodes, without inp and inn, or none | failed |
| gminfactor 10, 2, and 1.5 with itl1 = 10000 | failed |
| gminsteps = 300, srcsteps = 200 | failed |
| pivrel = 0.1 and 0.5, pivtol = 1e-20 | failed |
| rshunt = 1e14 and 1e15 | failed |
| KLU, with the nodesets and without them (gminfactor 10) | ignores the nodesets; without them gmin, source stepping and the transient failed |
| settle swept from vdd to 0 V in 20 mV DC steps from the held point | gmin stepping at each step, stopped after 7 minutes |

## Status

The units and the extracted stage are held back from the rows: Cin stays one 140 pF device a side, and
the rows simulate the second stage from its schematic. Both stand in signoff/pending. The stage is drawn
and passes its own sign-off (signoff/krespike_ota_stage2.toml).
