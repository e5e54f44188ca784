# ppf: rsil and cap_cmim filter with a graded skew bank

## Design

The filter is two RC polyphase stages in rsil and cap_cmim only. The LO drives the I inputs (FP, FN)
and the Q inputs sit on qcm, which two 6 kohm rhigh parts hold at the LO common mode and which carries
no AC by symmetry. Every arm is a 100 ohm rsil, 2 um wide. Stage 1 has 90 fF (pole at 17.7 GHz) and
stage 2 has 44.4 fF on the I branch, and 22 fF plus the switched units on the Q branch (49 fF at
ST = 4, pole near 32 GHz). The stagger is wider than the 21 and 27.7 GHz of the ideal solve, because
the VGA followers, the junctions of the skew bank and the wiring load the outputs. The stage values
were chosen so that the I/Q ratio at ST = 4 sits in the middle of what GT can correct at every corner.

The skew bank has seven units across C2QP and seven across C2QN, switched in thermometer order by
SK0 to SK6. Each unit is two plates of twice its value in series through an sg13_lv_nmos, and both
inner nodes return to ground through 20 kohm of rhigh. The units grow from 5.77 to 11.64 fF so that
every step is the same. The I branch carries one always-off unit on each side. Every Q unit is a
scaled copy of one cell (plates and switch width in proportion), so one unit with the sum of their
plates and widths loads the I branch as the seven off units load the Q branch.

| Unit | SK line | Value on (fF) | Plates (fF, each) | Switch W (um) |
|---|---|---|---|---|
| 0 | SK0 | 5.77 | 11.5 | 1.73 |
| 1 | SK1 | 6.37 | 12.7 | 1.91 |
| 2 | SK2 | 7.08 | 14.2 | 2.12 |
| 3 | SK3 | 7.92 | 15.8 | 2.38 |
| 4 | SK4 | 8.92 | 17.8 | 2.68 |
| 5 | SK5 | 10.15 | 20.3 | 3.04 |
| 6 | SK6 | 11.64 | 23.3 | 3.49 |
| I dummy | off | 57.85 | 115.7 | 17.36 |

## What failed on the way

- With the unit values of the ideal solve (4.65 to 9.95 fF, 20 fF of load) the steps at tt were only
  1.65 to 2.11 degrees and grew with the code. The VGA followers and the switch junctions load the
  outputs far more than 20 fF. The units were solved again with the real devices, one Newton step on
  all seven units and the I-branch capacitor at a time, for 2.7 degrees a step and zero skew at
  ST = 4.
- A wider switch made the steps smaller, not larger. At the same unit values, 0.2, 0.45, 0.8 and
  1.2 um a fF of unit gave first steps of 2.9, 2.7, 2.1 and 1.6 degrees, because the junction load
  stays on both nodes in both states. A narrow switch is lossy instead (Ron times C near 0.5 rad at
  0.3 um a fF).
- At 0.2 um a fF the skew drifted by 1.01 degrees from 27 C at fast_hot (limit 1 degree), and at
  0.45 um a fF the filter lost another 1.2 dB. We kept 0.3 um a fF (0.61 degrees, and 0.5 dB more
  output than the first cut's filter).
- The bank's junctions and lossy on-units weaken Q, so the first complete solve (stage 1 at 75.8 fF,
  35 fF fixed in stage 2) gave I/Q = 1.11 to 1.13 at ST = 4, outside what GT can correct. A larger
  stage 1 capacitor and less fixed capacitance in stage 2 brought it to 1.055 to 1.064.

These trials ran as plain ngspice AC at 24.125 GHz on a netlist of the same topology, with the kit's
corner libraries and the testbench's followers.

## I/Q ratio drift from 27 C

The ratio at ST = 4 moves by 1.53 % from 27 C to -20 C at slow_cold and by 2.62 % from 27 C to 85 C at
fast_hot, against the project's limit of 1.5 %. The rsil arms carry +3100 ppm/K, so RC moves by about
18 % from 27 to 85 C, and the I/Q ratio of a two-stage filter is flat in RC only near the middle of
its stagger. The corners already sit at 0.77 and 1.25 of nominal RC at 27 C, so the temperature step
lands on the slope of the response. An ideal solve over every pole pair from 15 to 45 GHz with equal
arms found no drift under 2.55 %. In these trials the stage values traded the two corners against
each other: 0.36 % at slow_cold came with 3.27 % at fast_hot, and 1.4 % at fast_hot with 2.3 % at
slow_cold. The first cut met the row with rhigh in series in every arm, but that filter spread by 25 %
with process and is not the specified rsil and cap_cmim filter. The row stays open in the pending
list, and its cost is judged by rms_phase at the hot and cold corners after a 27 C trim.

## Results

`signoff sim signoff/picvex.toml ppf` (schematic with estimated wire loads, 24.125 GHz, ST = 4 unless
stated).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Reach from ST = 4 down to ST = 0 (deg) | 10.98 | 10.33 | 11.06 |
| Reach from ST = 4 up to ST = 7 (deg) | 8.30 | 8.05 | 8.43 |
| Step, smallest and largest (deg) | 2.74 / 2.77 | 2.54 / 2.71 | 2.74 / 2.82 |
| Largest step over mean step | 1.006 | 1.032 | 1.013 |
| Skew at ST = 4 (deg) | -0.01 | 0.65 | 0.00 |
| I/Q ratio at ST = 4 | 1.055 | 1.064 | 1.062 |
| GT reach below and above that ratio (%) | 19.8 / 19.6 | 20.5 / 18.7 | 20.3 / 18.9 |
| Largest Q amplitude change a step (%) | 2.56 | 2.97 | 2.26 |
| I output (mV, 1 V source EMF) | 346 | 344 | 345 |
| Ratio drift from 27 C (%) | 0 | 1.53 | 2.62 |
| Skew drift from 27 C (deg) | 0 | 0.52 | 0.49 |

In the trial netlist the input is about 40 - j42 ohm a side at tt with the VGA followers as load. GT covers I/Q weights
from 0.792 to 1.182, so a die whose other I/Q error is e can be trimmed while 1/(ratio (1 + e)) stays
in that range. The bench prints that room on both sides as gt_reach_low_pct and gt_reach_high_pct.
