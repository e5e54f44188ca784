# ppf: rsil and cap_cmim filter with a graded skew bank

## Design

The filter is two RC polyphase stages in rsil and cap_cmim only. The LO drives the I inputs (FP, FN)
and the Q inputs sit on qcm, which two 6 kohm rhigh parts hold at the LO common mode and which carries
no AC by symmetry. Every arm is a 100 ohm rsil, 2 um wide. Stage 1 has 95 fF (pole at 16.8 GHz).
Stage 2 has 46.4 fF on the I branch, and 12 fF plus the switched units on the Q branch (55 fF at
ST = 4, pole near 27 GHz with the wiring). The drawn wiring adds 2 to 5 fF beside every filter
capacitor (the bus pairs in the layout note) and 15 to 21 fF from every stage output to ground, to the
SK lines or to inner nodes of the banks. The stage values were chosen on the extracted layout, so that
the I/Q ratio at ST = 4 lies where GT can correct 15 % either way at every corner and its drift from
27 C is shared by the hot and the cold corner.

The skew bank has seven units across C2QP and seven across C2QN, switched in thermometer order by
SK0 to SK6. Each unit is two plates of twice its value in series through an sg13_lv_nmos, and both
inner nodes return to ground through 20 kohm of rhigh. The I branch carries the same fourteen units
with their gates held off, across C2IP and C2IN, so that both branches see the same junction and plate
load.

| Unit | SK line | Value on (fF) | Plates (fF, each) | Switch W (um) |
|---|---|---|---|---|
| 0 | SK0 | 8.75 | 17.5 | 1.75 |
| 1 | SK1 | 9.95 | 19.9 | 1.99 |
| 2 | SK2 | 11.2 | 22.4 | 2.24 |
| 3 | SK3 | 13.0 | 26.0 | 2.60 |
| 4 | SK4 | 18.5 | 37.0 | 3.70 |
| 5 | SK5 | 21.7 | 43.4 | 4.34 |
| 6 | SK6 | 25.7 | 51.4 | 5.14 |

Units 0 to 3 give about 2.1 degrees a step and units 4 to 6 about 2.6, so that both halves of the
range reach 7.6 degrees at every corner. The total range of the bank is what the wiring limits, and
we split it about ST = 4 rather than make every step equal. The switch is 0.2 um wide for every fF of
its unit.

## What failed on the way

- With the unit values of the ideal solve (4.65 to 9.95 fF, 20 fF of load) the steps at tt were only
  1.65 to 2.11 degrees on the schematic and grew with the code. The VGA followers and the switch
  junctions load the outputs far more than 20 fF. The units were solved again with the real devices,
  one Newton step on all seven units and the I-branch capacitor at a time.
- A wider switch made the steps smaller, not larger. At the same unit values, 0.2, 0.45, 0.8 and
  1.2 um a fF of unit gave first steps of 2.9, 2.7, 2.1 and 1.6 degrees, because the junction load
  stays on both nodes in both states. A narrow switch is lossy instead. On the schematic with its
  small estimated wiring, 0.2 um a fF let the skew drift by 1.01 degrees from 27 C at fast_hot, and
  0.45 um a fF cost another 1.2 dB of output, so the first layout used 0.3 um a fF. On the extracted
  layout the skew drift stays under 0.3 degrees, and going from 0.3 to 0.2 um a fF raised the I output
  by 0.8 dB (219 to 239 mV at tt), so the switches are now 0.2 um a fF. The skew at ST = 4 then moves
  with the corner (+1.03 degrees at slow_cold, -0.73 at fast_hot), which the trim absorbs.
- The first complete schematic solve (stage 1 at 75.8 fF, 35 fF fixed in stage 2) gave I/Q = 1.11 to
  1.13 at ST = 4, outside what GT can correct, because the bank's junctions and lossy on-units weaken
  Q. A larger stage 1 capacitor and less fixed capacitance in stage 2 brought it to 1.055 to 1.064.
- The schematic had assumed 3 to 4 fF of wiring on each node. The first drawn layout had 30 to 70 fF,
  and the extracted filter reached only 3.5 degrees of skew above ST = 4 (limit 7) with 231 mV of I
  output where the schematic gave 345. The layout note gives the cause and the changes that brought
  the wiring down to 24 to 33 fF on each stage output, couplings included. The units were then solved
  on the extracted layout (rounds of layout, extraction and the testbench at tt), which needed the
  fixed Q capacitance cut to about a quarter and the upper three units about 60 % larger than the
  lower four. With 6.3 fF fixed the ratio drifted by 2.76 % at fast_hot and 1.20 % at slow_cold.
  95 fF in stage 1 and 12 fF fixed in stage 2 share it as 1.35 % and 2.21 %.
- A single always-off unit on the I branch, with the summed plates and width of the seven Q units,
  matched their load on the schematic but needed a 17 um switch and 10 um plates. Its climbs to the
  channel were 50 um long, so it was replaced by seven copies of the Q units.

The schematic trials ran as plain ngspice AC at 24.125 GHz on a netlist of the same topology, with
the kit's corner libraries and the testbench's followers. The layout rounds ran `signoff extract` and
`signoff sim signoff/ppf.toml ppf --corner tt`.

## I/Q ratio drift from 27 C

The ratio at ST = 4 moves by 2.21 % from 27 C to -20 C at slow_cold and by 1.35 % from 27 C to 85 C at
fast_hot on the extracted filter, against the project's limit of 1.5 %. The rsil arms carry
+3100 ppm/K, so RC moves by about 18 % from 27 to 85 C, and the I/Q ratio of a two-stage filter is
flat in RC only near the middle of its stagger. The corners already sit at 0.77 and 1.25 of nominal
RC at 27 C, so the temperature step lands on the slope of the response. An ideal solve of the plain
filter over every pole pair from 15 to 45 GHz with equal arms found no drift under 2.55 %. Along the
way the stage values traded the two corners against each other: 0.36 % at slow_cold came with 3.27 %
at fast_hot, and 1.4 % at fast_hot with 2.3 % at slow_cold. The first cut met the row with rhigh in
series in every arm, but that filter spread by 25 % with process and is not the specified rsil and
cap_cmim filter. The row stays open in the pending list, and its cost is judged by rms_phase at the hot
and cold corners after a 27 C trim.

## Results

`signoff run signoff/ppf.toml` (extracted layout, 24.125 GHz, ST = 4 unless stated). The same figures
come from `signoff sim signoff/picvex.toml ppf`, which now simulates the extracted filter too.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Reach from ST = 4 down to ST = 0 (deg) | 8.28 | 7.61 | 8.32 |
| Reach from ST = 4 up to ST = 7 (deg) | 7.70 | 7.73 | 7.69 |
| Step, smallest and largest (deg) | 1.99 / 2.66 | 1.75 / 2.63 | 2.01 / 2.66 |
| Largest step over mean step | 1.17 | 1.20 | 1.16 |
| Skew at ST = 4 (deg) | -0.19 | 1.03 | -0.73 |
| I/Q ratio at ST = 4 | 1.046 | 1.059 | 1.042 |
| GT reach below and above that ratio (%) | 19.1 / 20.8 | 20.1 / 19.2 | 18.8 / 21.2 |
| Largest Q amplitude change a step (%) | 1.92 | 2.40 | 1.51 |
| I output (mV, 1 V source EMF) | 239 | 243 | 232 |
| Loss from the filter input to I (dB) | 10.6 | 10.3 | 10.9 |
| Ratio drift from 27 C (%) | 0 | 2.21 | 1.35 |
| Skew drift from 27 C (deg) | 0 | 0.01 | 0.14 |

GT covers I weights from 0.792 to 1.182 of nominal, so a die whose other I/Q error is e can be trimmed
while 1/(ratio (1 + e)) stays in that range. The testbench prints that room on both sides as
gt_reach_low_pct and gt_reach_high_pct.

With the extracted filter in the whole macro, `signoff sim signoff/picvex.toml rotate --corner CORNER
--samples 0` gives the following after a 27 C trim.

| Corner | RMS phase (deg) | RMS gain (dB) | Largest step error (deg) | GT | ST |
|---|---|---|---|---|---|
| tt | 1.09 | 0.33 | 1.87 | 6 | 4 |
| slow_cold | 1.04 | 0.33 | 2.07 | 4 | 5 |
| fast_hot | 1.18 | 0.33 | 2.00 | 5 | 4 |

The I output is 239 mV at tt here against 345 mV on the schematic with 3 to 4 fF of estimated
wiring, so the drawn filter costs about 3 dB of LO at the VGA inputs. `signoff sim
signoff/picvex.toml swing --corner slow_cold --samples 0` gives 154.7 mV into the mixer quad with the
extracted filter, against 181.9 mV with the first cut's schematic filter and the 200 mV that the
amplitude row asks for.

## Trim with injected errors

`signoff sim signoff/picvex.toml trim --corner tt --samples 0` with the extracted filter and VGAs:

| Case | Injected cap (um square) | ST | GT | Skew left (deg) | RMS phase after trim (deg) |
|---|---|---|---|---|---|
| plus_plus | 3.44 on I | 7 | 12 | -2.28 | 1.48 |
| plus_minus | 6.49 on Q | 0 | 14 | -5.85 | 2.47 |
| minus_plus | 5.68 on I | 7 | 2 | 2.21 | 1.51 |
| minus_minus | 3.54 on Q | 0 | 5 | 0.26 | 1.35 |

The plus_minus case misses the 2.0 degree row. Its extra Q current also advances the Q phase, so the
bench needs 64 fF across C2QP and C2QN, and on that heavier node ST = 0 takes back only 2.78 of the
6.25 degrees. The GT step then turns I by another 2.37 degrees. The note on injected trim cases gives
the cause and the attempts on the filter (shorter stage 2 arms, a smaller stage 1 capacitor, larger
lower units). The one that met the row (1.54 degrees) moved the I/Q ratio drift to 8 to 10 %, those
that came close (2.08 and 2.11 degrees) moved it to 4.7 and 5.4 %, and the one that kept the drift
(2.18 degrees) cost the GT reach with I low at tt. The filter is unchanged and the row is open in the
pending list.
