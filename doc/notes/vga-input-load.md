# VGA input amplitude moves with the code

## What failed

With the Q VGA held at code 0, the I VGA's differential lower-pair input at 24.125 GHz read
83.6 mV at code 15, 79.0 mV at code 14, 78.4 mV at code 12 and 87.9 mV at code 3, while the filter
output moved by only 0.5 % over the same codes. The weights were up to 5 % off, and the rotate table
at tt after trim read states 1 to 3 positive and states 4 to 6 negative in every quadrant, 1.12 deg
RMS where the code table alone gives 0.35.

Ideal DAC sources, a 30 ohm AC path on every collector and dummy pairs of Nx = 1 to 15 all left the
variation in place.

## Cause

Every off slice steered its current into the one shared dummy pair. The forward-biased base area on
BP and BN was the on slices plus one dummy of Nx = 8, so it changed with the code. Once that was
mended, the estimated wire loads of the slices (1.5 fF on each node of slice 1 against 5 fF on
slice 8) still did not scale with the weight and left 3 % and 2.6 deg between codes.

## Fix

Every slice is now its weight in identical units (`vga_unit`): a lower pair, an upper quad, a dummy
pair with its cascode, a unit source, a steering pair and two bleeds, all at Nx = 1 or one unit
size. A unit that is off carries its current in its own dummy, so the forward-biased area is 15 Nx
in every state. The estimated wire loads sit in the unit cell, so they scale with the weight too.

## Results

The vga bench drives both VGAs in quadrature through 100 ohm and 60 fF, with no filter and no trim,
so its figures show the VGA pair alone (`signoff sim signoff/vga.toml vga`, schematic).

| Corner | Step error, one shared dummy | Step error, unit cells | RMS phase, shared dummy | RMS phase, unit cells |
|---|---|---|---|---|
| tt | 1.87 deg | 0.89 deg | 1.19 deg | 0.38 deg |
| slow_cold | | 0.92 deg | | 0.39 deg |
| fast_hot | | 0.84 deg | | 0.36 deg |

The code table alone gives 0.35 deg RMS and a worst step 0.76 deg off. With the whole chain,
`signoff sim signoff/picvex.toml rotate --corner tt --samples 0` gives 0.45 deg RMS after trim
(GT = 7, ST = 4) and a worst step error of 1.00 deg, against 1.12 and 2.08 deg before. The state
errors now follow the code table's quantisation (state 6 at -0.80 deg, state 10 at +0.84 deg) and no
longer change sign between the first and second half of each quadrant.

The rotate run took 208 s at tt against 91 to 99 s before, because each VGA now holds 150 HBTs
instead of 52.
