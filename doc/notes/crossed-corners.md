# Crossed corners

The locked corners pair slow transistors with cold, worst-case passives and low supply, and fast
transistors with hot, best-case passives and high supply. The specification's ranges allow every
other pairing as well, so each block's shortest bench was run once outside the sign-off at seven
crossings. The operating-point bench (`opcheck`, the whole macro at state 4) stands for the bias,
the input and output stages, the filter bench (`ppf`, drawn filter, extracted) for the filter, and
the VGA bench (`vga` of `signoff/vga.toml`, both drawn VGAs, extracted) for the VGA.

| Crossing | MOS | rsil, cap, HBT | Temperature | VCC, VDDD |
|---|---|---|---|---|
| x1 | ss | bcs | -20 C | 2.375 V, 1.08 V |
| x2 | ff | bcs | 85 C | 2.375 V, 1.08 V |
| x3 | ff | wcs | 85 C | 2.625 V, 1.32 V |
| x4 | ss | wcs | 85 C | 2.375 V, 1.08 V |
| x5 | ff | bcs | -20 C | 2.625 V, 1.32 V |
| x6 | ss | bcs | 85 C | 2.625 V, 1.32 V |
| x7 | ff | wcs | -20 C | 2.375 V, 1.08 V |

Each run is the deck that `signoff sim` writes for tt, with its model sections, temperature and
supplies replaced, run by plain ngspice (the VGA bench's own reader run after it).

## Results

| Crossing | DAC node (V) | VGA follower sink drain (V) | Filter I/Q at ST = 4 | Skew reach (deg) | GT reach with I high (%) | Ratio drift from 27 C (%) | VGA step error (deg) |
|---|---|---|---|---|---|---|---|
| x1 | 0.430 | 0.387 | 1.121 | 9.92 | 12.6 | 4.34 | 0.93 |
| x2 | 0.432 | 0.463 | 1.051 | 7.65 | 20.1 | 1.66 | 1.01 |
| x3 | 0.432 | 0.529 | 1.135 | 5.43 | 11.2 | 5.44 | 1.42 |
| x4 | 0.413 | 0.347 | 1.136 | 4.30 | 11.2 | 4.87 | 1.40 |
| x5 | 0.460 | 0.597 | 1.096 | 9.96 | 15.2 | 3.77 | 0.88 |
| x6 | 0.435 | 0.713 | 1.041 | 7.60 | 21.2 | 1.36 | 1.01 |
| x7 | 0.494 | 0.253 | 1.056 | 7.84 | 19.5 | 2.42 | 1.33 |

Every operating point converged, the DAC node stays above 0.41 V and the VGA keeps its step error
far inside 5.6 degrees wherever it gave a figure.

## What failed

- The filter's skew reach falls to 5.4 and 4.3 degrees where worst-case passives meet 85 C (x3, x4),
  against the 7 degrees of the locked row. rsil rises about 18 % from 27 to 85 C on top of the wcs
  corner, so the poles sit below 24 GHz and each unit turns Q less. The trim itself runs at 27 C,
  where the wcs reach is 7.6 degrees (slow_cold figure), but the row is judged at the corner's
  temperature.
- GT reaches only 11 to 13 % above the filter's own ratio where the passives and the temperature
  pull the ratio up to 1.12 to 1.14 (x1, x3, x4), against the 15 % of the project's row.
- The filter's ratio drift from 27 C reaches 4.3 to 5.4 % at x1, x3 and x4, above the 2.2 % of the
  locked corners (the drift row is already listed as unmet).
- The VGA follower sink at x7 sits at 0.25 V, near the 0.2 V saturation voltage its mirror was
  sized for, so it is close to the triode edge of F9.
- The VGA bench first gave no figure at x6: an ngspice note about gmin stepping was printed into
  the middle of one of the bench's own phasor lines, and the bench's reader refused the line, as it
  must. The deck now writes its phasors to a file of their own, and the same x6 deck, run again by
  plain ngspice with the bench's reader after it, gave 1.01 degrees (entered in the table above).

The other cases are listed in the pending list under their own keys, and the filter's reach and
ratio at wcs and hot are the next filter change.

## Filter reach with the resized bank

The filter testbench now drives the filter through the input stage and loads it with both VGAs, and
the skew bank was resized on it (design note on the filter). Its deck, as `signoff sim
signoff/ppf.toml ppf` writes it, was run in plain ngspice with the crossing's models on the new
extraction. The reach from ST = 4 down and up is 6.80 / 6.62 degrees at x3 and 5.75 / 6.57 at x4,
against 5.43 and 4.30 with the first bank on the first testbench. Both stay under 7 degrees at 85 C
with wcs passives, and the rest of the table was not run again.
