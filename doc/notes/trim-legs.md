# GT steps uneven and the references unequal at code 8

## What failed

The first rotate run at tt ended the trim at GT = 8 with an I/Q ratio of 1.029. Sweeping GT in the same rotate
deck (tt, schematic) gave ratios of 0.971 at GT = 7, 1.029 at 8 and 1.052 at 9, a 5.8 % step across the
major carry where 2.6 % was intended, so the linear GT prediction could not converge.

## Cause

The four trim legs were single devices of 0.83, 1.66, 3.33 and 6.66 um at L = 4 um in weak inversion,
where narrow-width effects break the binary ratio. The Q reference took its 9.1 uA from one device of
another width, so it did not equal the I reference at GT = 8.

## Fix

Every leg is now the same 1 um by 4 um unit with m = 1, 2, 4 and 8, fed from a diode of four units.
The Q reference carries a replica of the whole leg set with its switches tied to code 8. The ratio at
GT = 8 was then 1.004 at tt (rotate, signoff sim, with the first filter).

Each reference diode was later made a whole DAC unit carrying 250 uA, five times the first current,
so that it matches the units it sets and drives their 15 gates from a lower impedance. The legs were
scaled with it to 6.5 uA a unit.
