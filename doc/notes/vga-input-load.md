# VGA input amplitude moves with the code

## What was seen

With the Q VGA held at code 0, the I VGA's differential lower-pair input at 24.125 GHz read
83.6 mV at code 15, 79.0 mV at code 14, 78.4 mV at code 12 and 87.9 mV at code 3, while the filter
output moved by only 0.5 % over the same codes. The output per unit of code moves by the same
amount, so the weights are up to 5 % off. The rotate bench at tt (signoff sim, schematic) shows it as about 1.1 degrees RMS
after trim where quantisation alone gives 0.35, with small codes relatively strong (state 2 reads
+2.1 degrees, state 6 -1.35).

## What was tried

These runs used the first cut of the VGA with its own input stage and filter, plain ngspice AC at
24.125 GHz on the schematic at tt:

- Ideal current sources in place of the DAC: the same variation, so the DAC is not the cause.
- A 30 ohm AC path on every lower-pair collector: the same variation, so the floating collectors of
  off slices are not the cause.
- Dummy pairs of Nx = 1, 2, 3, 4, 5, 8 and 15: the input amplitude rises by 12 to 18 % from code 15 to
  code 3 for every size, and the larger dummies add a dip at codes 11 to 14.
- A dummy split into four sub-pairs sized like the slices: the variation grew.

An off slice and a dummy carrying its current load the follower less than the on slice did. The
cause is not found yet.

## Status

Open. The design keeps one dummy pair of Nx = 8 per VGA. The rotate and walk figures include the
effect, and a fix (for instance a follower with a lower output impedance, or a load that does not
depend on which pair carries the current) must be judged with the corner and mismatch runs.
