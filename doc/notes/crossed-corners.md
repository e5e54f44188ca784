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

Nominal die, `make crossed` on commit 3bef969 (the circuit of the clean-clone runs that the README
quotes). The tt row is the same rerun at the typical corner.

| Crossing | DAC node (V) | VGA sink drains I / Q (V) | Filter reach down / up (deg) | Filter I/Q at ST = 4 | Ratio drift from 27 C (%) | Core reach down / up (deg) | VGA step error (deg) |
|---|---|---|---|---|---|---|---|
| tt | 0.441 | 0.494 / 0.485 | 9.29 / 8.89 | 1.003 | 0 | 8.73 / 8.36 | 0.93 |
| x1 | 0.424 | 0.393 / 0.390 | 11.08 / 11.38 | 1.128 | 6.16 | 10.53 / 10.80 | 0.91 |
| x2 | 0.411 | 0.483 / 0.479 | 8.72 / 8.85 | 1.020 | 3.43 | 8.22 / 8.32 | 0.92 |
| x3 | 0.403 | 0.586 / 0.560 | 6.75 / 6.57 | 1.045 | 3.81 | 6.30 / 6.12 | 1.07 |
| x4 | 0.407 | 0.370 / 0.350 | 5.71 / 6.52 | 1.052 | 3.26 | 5.39 / 6.10 | 1.11 |
| x5 | 0.425 | 0.623 / 0.620 | 11.78 / 11.31 | 1.099 | 5.59 | 11.12 / 10.71 | 0.93 |
| x6 | 0.420 | 0.729 / 0.724 | 9.00 / 8.71 | 1.008 | 3.15 | 8.45 / 8.18 | 0.93 |
| x7 | 0.470 | 0.284 / 0.271 | 9.42 / 9.20 | 1.008 | 0.75 | 8.87 / 8.67 | 0.99 |

The rotate bench trims at 27 C and 2.5 V with the crossing's process and passives, so x1 and x6,
x2 and x5, and x3 and x7 share their trim and GT figures. The ratio is the I/Q ratio at GT = 8 and
the kept ST, and the GT step is the one that the trim measured on the circuit.

| Crossing | GT, ST | GT step (%) | I/Q at GT = 8 | GT reach low / high (%) | I phase of the GT step (deg) | Residual (steps) | RMS phase (deg) | RMS gain (dB) | Step error (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8, 4 | 3.067 | 1.008 | 17.6 / 31.4 | 0.00 | 0.27 | 1.17 | 0.28 | 1.19 |
| x1 | 6, 4 | 3.136 | 1.053 | 21.6 / 26.8 | 1.027 | 0.04 | 1.75 | 0.39 | 1.72 |
| x2 | 6, 4 | 2.997 | 1.050 | 20.9 / 25.3 | 0.996 | 0.14 | 0.86 | 0.29 | 1.28 |
| x3 | 7, 4 | 2.952 | 1.020 | 18.0 / 28.3 | 0.453 | 0.00 | 1.51 | 0.27 | 1.78 |
| x4 | 7, 4 | 3.114 | 1.021 | 18.7 / 30.4 | 0.434 | 0.06 | 1.91 | 0.33 | 2.15 |
| x5 | 6, 4 | 2.997 | 1.050 | 20.9 / 25.3 | 0.996 | 0.14 | 0.84 | 0.31 | 1.18 |
| x6 | 6, 4 | 3.136 | 1.053 | 21.6 / 26.8 | 1.027 | 0.04 | 1.24 | 0.32 | 1.46 |
| x7 | 7, 4 | 2.952 | 1.020 | 18.0 / 28.3 | 0.453 | 0.00 | 1.55 | 0.27 | 1.45 |

Every run gave its figures and the tt rerun matched signoff's tt figures. Every operating point
converged without the bench's Sparse retry (an earlier run of the same target on commit dd06197,
before the input-stage sinks and the summing coil changed, needed it for two points of rotate at
x7). The VGA bench writes its phasors to a file of their own, because in the first crossed runs an
ngspice note landed inside a phasor line at x6 and the reader refused it. The DAC node stays above
0.40 V, the VGA step error at or below 1.11 degrees, and the specification's rotation rows hold at
every crossing after a 27 C trim (RMS phase at most 1.91 against 2.0 degrees at x4, RMS gain at most
0.39 dB).

## What failed

- The filter's skew reach at 85 C with wcs passives stays under the specification's 7 degrees: 6.75 / 6.57 at x3 and
  5.71 / 6.52 at x4 on the filter bench, 6.30 / 6.12 and 5.39 / 6.10 on the drawn core. rsil rises
  about 18 % from 27 to 85 C on top of the wcs corner, so the poles sit below 24 GHz and each unit
  turns Q less. The trim runs at 27 C, where the reach is not affected, but the rows are judged at
  the corner's temperature.
- The I phase moved by the final GT step is 1.027 degrees at x1 and x6 (ss, bcs), against the 1
  degree of the project's row, and 0.996 at x2 and x5 (ff, bcs). With bcs passives the filter's
  ratio at 27 C is 1.05, so the trim steps GT down two codes (8 to 6), and each code moves the I
  phase by about half a degree (design note on the I phase moved by a GT step).
- The filter's ratio drift from 27 C reaches 3.1 to 6.2 % at every crossing but x7, against 1.5 %.
  The row is already listed as unmet at fast_hot. Its cost shows in the RMS phase after a 27 C
  trim, which stays within the specification's 2 degrees at every crossing. RMS phase exceeds the
  1.5 degree stretch row at x1, x3, x4 and x7.

The VGA follower sinks at x7 sit at 0.284 / 0.271 V, 10 mV below slow_cold (0.293 / 0.281 V in the
clean-clone run of commit 974f6fc), and no row fails there. In the opcheck deck at x7 with the sink
devices' operating point printed (commit dd06197), their saturation voltage is 0.208 V, so about
64 mV remain on the Q side (74 mV in the same deck at slow_cold). GT now reaches
18 to 22 % below and 25 to 30 % above each crossing's own ratio, so the shortfall of the first GT
reference is gone.

## Rows and listed items

The crossings are not corners of the sign-off, because each added corner would run every macro
bench again and the sign-off's CPU time is already over its budget. Their failures are listed in
the pending list under the project's own keys: crossed-ppf-reach and crossed-core-reach for the
reach, crossed-gt-phase for the I phase of the GT step, and crossed-vga-sink until the swing bench
has judged the follower floor at x7. The ratio drift stays under its own row, ppf_ratio_drift. The
swing, walk, headroom, quiet and reach benches were not run at the crossings.
