# Crossed corners

The locked corners pair slow transistors with cold, worst-case passives and low supply, and fast
transistors with hot, best-case passives and high supply. The specification's ranges allow every
other pairing as well, so each block's shortest bench is run at seven crossings outside the
sign-off by `make crossed`:

| Crossing | MOS | rsil, cap, HBT | Temperature | VCC, VDDD |
|---|---|---|---|---|
| x1 | ss | bcs | -20 C | 2.375 V, 1.08 V |
| x2 | ff | bcs | 85 C | 2.375 V, 1.08 V |
| x3 | ff | wcs | 85 C | 2.625 V, 1.32 V |
| x4 | ss | wcs | 85 C | 2.375 V, 1.08 V |
| x5 | ff | bcs | -20 C | 2.625 V, 1.32 V |
| x6 | ss | bcs | 85 C | 2.625 V, 1.32 V |
| x7 | ff | wcs | -20 C | 2.375 V, 1.08 V |

## How it runs

For each bench the target first runs `signoff sim CONFIG BENCH --corner tt --samples 0`. It then
takes the deck (or, for a command bench, the header) that this run leaves, replaces the sections of
cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerHBT and cornerDIO, the temperature, vdd and
vddd, and runs it with plain ngspice, one run at a time. A command bench gets the SIGNOFF_ variables
of the crossing and a header of its own. The tt row is run the same way, and its figures must equal
what signoff printed for tt, otherwise the target fails. Any run that ends in an ngspice error or
leaves a figure unread also fails it, after the table (`build/crossed/table.md`) is written.

| Bench | Configuration | Block | Netlists |
|---|---|---|---|
| opcheck | picvex | bias, input and output stages (whole macro at state 4) | core extracted |
| ppf | ppf | filter, driven through the input stage and loaded by both VGAs | filter and VGA extracted |
| vga | vga | both VGAs and the output stage, step error over 32 states | VGA extracted |
| core | core | skew reach at the summing output of the drawn core | core extracted |
| rotate | picvex | trim at 27 C and 2.5 V, GT sweep about the crossing's own ratio, rotation at the crossing | core extracted, decoder lines held |

The bias, input and output stages are schematic netlists with their estimated wire loads in every
bench. The substitution was checked once against signoff's own slow_cold run of opcheck: the same
header given the slow_cold sections reproduced every printed figure to six digits.

## Results

Nominal die, `make crossed` on the circuit of commit 5f84229 (GT leg switches 1 um per leg unit).
The tt row is the same rerun at the typical corner.

| Crossing | DAC node (V) | VGA sink drains I / Q (V) | Filter reach down / up (deg) | Filter I/Q at ST = 4 | Ratio drift from 27 C (%) | Core reach down / up (deg) | VGA step error (deg) |
|---|---|---|---|---|---|---|---|
| tt | 0.441 | 0.494 / 0.485 | 9.29 / 8.89 | 1.003 | 0 | 8.73 / 8.36 | 0.93 |
| x1 | 0.424 | 0.393 / 0.390 | 11.08 / 11.38 | 1.128 | 6.16 | 10.53 / 10.80 | 0.91 |
| x2 | 0.412 | 0.483 / 0.479 | 8.72 / 8.85 | 1.020 | 3.43 | 8.22 / 8.32 | 0.92 |
| x3 | 0.404 | 0.586 / 0.560 | 6.75 / 6.57 | 1.045 | 3.81 | 6.30 / 6.12 | 1.08 |
| x4 | 0.409 | 0.370 / 0.350 | 5.71 / 6.52 | 1.052 | 3.26 | 5.39 / 6.10 (Sparse, below) | 1.11 |
| x5 | 0.425 | 0.623 / 0.620 | 11.78 / 11.31 | 1.099 | 5.60 | 11.12 / 10.71 | 0.93 |
| x6 | 0.420 | 0.729 / 0.724 | 9.00 / 8.71 | 1.008 | 3.15 | 8.45 / 8.18 | 0.93 |
| x7 | 0.470 | 0.284 / 0.271 | 9.42 / 9.20 | 1.008 | 0.75 | 8.87 / 8.67 | 0.99 |

The rotate bench trims at 27 C and 2.5 V with the crossing's process and passives, so x1 and x6,
x2 and x5, and x3 and x7 share their trim and GT figures. The ratio is the I/Q ratio at GT = 8 and
the kept ST, and the GT step is the one that the trim measured on the circuit.

| Crossing | GT, ST | GT step (%) | I/Q at GT = 8 | GT reach low / high (%) | I phase of the GT step (deg) | Residual (steps) | RMS phase (deg) | RMS gain (dB) | Step error (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8, 4 | 3.299 | 1.008 | 17.7 / 34.7 | 0.00 | 0.25 | 1.17 | 0.28 | 1.19 |
| x1 | 6, 4 | 3.395 | 1.053 | 21.8 / 30.4 | 1.319 | 0.45 | 1.30 | 0.34 | 1.50 |
| x2 | 7, 4 | 3.241 | 1.050 | 21.1 / 28.6 | 0.596 | 0.49 | 0.81 | 0.28 | 1.24 |
| x3 | 7, 4 | 3.198 | 1.020 | 18.2 / 31.7 | 0.692 | 0.33 | 1.42 | 0.26 | 1.67 |
| x4 | 7, 4 | 3.375 | 1.021 | 18.9 / 34.2 | 0.740 | 0.33 | 1.54 | 0.29 | 1.83 |
| x5 | 7, 4 | 3.241 | 1.050 | 21.1 / 28.6 | 0.596 | 0.49 | 1.33 | 0.35 | 1.40 |
| x6 | 6, 4 | 3.395 | 1.053 | 21.8 / 30.4 | 1.319 | 0.45 | 1.52 | 0.34 | 1.59 |
| x7 | 7, 4 | 3.198 | 1.020 | 18.2 / 31.7 | 0.692 | 0.33 | 1.60 | 0.27 | 1.55 |

Every run but one gave its figures, and the tt rerun matched signoff's tt figures. The core
bench's first operating point at x4 failed with KLU after gmin and source stepping, so the target
failed; the same deck with Sparse in place of KLU, run by hand, gave 5.39 / 6.10 degrees, the
figures of the earlier run (commit 3bef969, GT switches 1 um each). The core deck has no Sparse
retry of its own; the Tcl benches have one. The DAC node stays above 0.40 V, the VGA step error at
or below 1.11 degrees, and the specification's rotation rows hold at every crossing after a 27 C
trim (RMS phase at most 1.60 against 2.0 degrees, at x7; RMS gain at most 0.35 dB). With the GT
legs' switches at 1 um each (commit 3bef969) the RMS phase reached 1.91 degrees at x4 and 1.75 at
x1.

## What failed

- The filter's skew reach at 85 C with wcs passives stays under the specification's 7 degrees: 6.75 / 6.57 at x3 and
  5.71 / 6.52 at x4 on the filter bench, 6.30 / 6.12 and 5.39 / 6.10 on the drawn core. rsil rises
  about 18 % from 27 to 85 C on top of the wcs corner, so the poles sit below 24 GHz and each unit
  turns Q less. The trim runs at 27 C, where the reach is not affected, but the rows are judged at
  the corner's temperature.
- The I phase moved by the final GT step is 1.319 degrees at x1 and x6 (ss, bcs), against the 1
  degree of the project's row. With bcs passives the filter's ratio at 27 C is 1.05, so the trim
  steps GT down two codes (8 to 6), and each code moves the I phase by about 0.66 degrees (design
  note on the I phase moved by a GT step). With the GT switches at 1 um each the eight-unit leg
  sat in triode, the step was 3.14 % a code and the same two codes moved I by 1.027 degrees; the
  saturated legs give 3.40 % a code. x2 and x5 (ff, bcs) now trim to GT 7 and read 0.596 degrees,
  against 0.996 with two codes before.
- The filter's ratio drift from 27 C reaches 3.2 to 6.2 % at every crossing but x7, against 1.5 %.
  The row is already listed as unmet at fast_hot. Its cost shows in the RMS phase after a 27 C
  trim, which stays within the specification's 2 degrees at every crossing. RMS phase exceeds the
  1.5 degree stretch row at x4, x6 and x7.

The VGA follower sinks at x7 sit at 0.284 / 0.271 V, 10 mV below slow_cold (0.293 / 0.281 V in the
clean-clone run of commit 974f6fc), and no row fails there. In the opcheck deck at x7 with the sink
devices' operating point printed (commit dd06197), their saturation voltage is 0.208 V, so about
64 mV remain on the Q side (74 mV in the same deck at slow_cold). GT reaches 18 to 22 % below and
28 to 35 % above each crossing's own ratio.

## Rows and listed items

The crossings are not corners of the sign-off, because each added corner would run every macro
bench again and the sign-off's CPU time is already over its budget. Their failures are listed in
the pending list under the project's own keys: crossed-ppf-reach and crossed-core-reach for the
reach, crossed-gt-phase for the I phase of the GT step, and crossed-vga-sink until the swing bench
has judged the follower floor at x7. The ratio drift stays under its own row, ppf_ratio_drift. The
swing, walk, headroom, quiet and reach benches were not run at the crossings.
