# ppf: rsil and cap_cmim filter with a graded skew bank

## Design

The filter is two RC polyphase stages in rsil and cap_cmim only. The LO drives the I inputs (FP, FN)
and the Q inputs sit on qcm, which two 6 kohm rhigh parts hold at the LO common mode and which carries
no AC by symmetry. Every arm is a 100 ohm rsil, 2 um wide. Stage 1 has 85 fF (pole at 18.7 GHz).
Stage 2 has 44.6 fF on the I branch, and 6.3 fF plus the switched units on the Q branch (46.6 fF at
ST = 4, pole near 34 GHz). The drawn wiring adds 2 to 4 fF beside every filter capacitor (the bus
pairs in the layout note) and 15 to 21 fF from every stage output to ground, to the SK lines or to inner
nodes of the banks. The stage values were
chosen on the extracted layout, so that the I/Q ratio at ST = 4 lies where GT can correct 15 % either
way at every corner.

The skew bank has seven units across C2QP and seven across C2QN, switched in thermometer order by
SK0 to SK6. Each unit is two plates of twice its value in series through an sg13_lv_nmos, and both
inner nodes return to ground through 20 kohm of rhigh. The I branch carries the same fourteen units
with their gates held off, across C2IP and C2IN, so that both branches see the same junction and plate
load.

| Unit | SK line | Value on (fF) | Plates (fF, each) | Switch W (um) |
|---|---|---|---|---|
| 0 | SK0 | 8.2 | 16.4 | 2.46 |
| 1 | SK1 | 9.3 | 18.6 | 2.79 |
| 2 | SK2 | 10.6 | 21.2 | 3.18 |
| 3 | SK3 | 12.2 | 24.4 | 3.66 |
| 4 | SK4 | 19.3 | 38.6 | 5.79 |
| 5 | SK5 | 22.7 | 45.4 | 6.81 |
| 6 | SK6 | 27.0 | 54.0 | 8.10 |

Units 0 to 3 give about 2.1 degrees a step and units 4 to 6 about 2.8, so that both halves of the
range reach 8 degrees. The total range of the bank is what the wiring limits, and we split it evenly
about ST = 4 rather than make every step equal.

## What failed on the way

- With the unit values of the ideal solve (4.65 to 9.95 fF, 20 fF of load) the steps at tt were only
  1.65 to 2.11 degrees on the schematic and grew with the code. The VGA followers and the switch
  junctions load the outputs far more than 20 fF. The units were solved again with the real devices,
  one Newton step on all seven units and the I-branch capacitor at a time.
- A wider switch made the steps smaller, not larger. At the same unit values, 0.2, 0.45, 0.8 and
  1.2 um a fF of unit gave first steps of 2.9, 2.7, 2.1 and 1.6 degrees, because the junction load
  stays on both nodes in both states. A narrow switch is lossy instead. At 0.2 um a fF the skew
  drifted by 1.01 degrees from 27 C at fast_hot, and at 0.45 um a fF the filter lost another 1.2 dB,
  so we kept 0.3 um a fF.
- The first complete schematic solve (stage 1 at 75.8 fF, 35 fF fixed in stage 2) gave I/Q = 1.11 to
  1.13 at ST = 4, outside what GT can correct, because the bank's junctions and lossy on-units weaken
  Q. A larger stage 1 capacitor and less fixed capacitance in stage 2 brought it to 1.055 to 1.064.
- The schematic had assumed 3 to 4 fF of wiring on each node. The first drawn layout had 30 to 70 fF,
  and the extracted filter reached only 3.5 degrees of skew above ST = 4 (limit 7) with 231 mV of I
  output where the schematic gave 345. The layout note gives the cause and the changes that brought
  the wiring down to 24 to 33 fF on each stage output, couplings included. The units were then solved
  on the extracted layout (four rounds of layout, extraction and the testbench at tt), which needed
  the fixed Q capacitance down to the smallest MIM cell and the upper three units about 60 % larger
  than the lower four.
- A single always-off unit on the I branch, with the summed plates and width of the seven Q units,
  matched their load on the schematic but needed a 17 um switch and 10 um plates. Its climbs to the
  channel were 50 um long, so it was replaced by seven copies of the Q units.

The schematic trials ran as plain ngspice AC at 24.125 GHz on a netlist of the same topology, with
the kit's corner libraries and the testbench's followers. The layout rounds ran `signoff extract` and
`signoff sim signoff/ppf.toml ppf --corner tt`.

## I/Q ratio drift from 27 C

The ratio at ST = 4 moves by 1.64 % from 27 C to -20 C at slow_cold and by 2.33 % from 27 C to 85 C at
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
| Reach from ST = 4 down to ST = 0 (deg) | 8.50 | 8.49 | 8.24 |
| Reach from ST = 4 up to ST = 7 (deg) | 8.09 | 8.26 | 8.02 |
| Step, smallest and largest (deg) | 2.11 / 2.87 | 2.07 / 2.93 | 2.03 / 2.83 |
| Largest step over mean step | 1.21 | 1.22 | 1.22 |
| Skew at ST = 4 (deg) | -0.01 | 0.63 | -0.31 |
| I/Q ratio at ST = 4 | 1.049 | 1.058 | 1.054 |
| GT reach below and above that ratio (%) | 19.4 / 20.4 | 20.0 / 19.3 | 19.7 / 19.8 |
| Largest Q amplitude change a step (%) | 1.13 | 1.57 | 0.83 |
| I output (mV, 1 V source EMF) | 219 | 222 | 213 |
| Loss from the filter input to I (dB) | 11.5 | 11.2 | 11.7 |
| Ratio drift from 27 C (%) | 0 | 1.64 | 2.33 |
| Skew drift from 27 C (deg) | 0 | 0.25 | 0.29 |

GT covers I weights from 0.792 to 1.182 of nominal, so a die whose other I/Q error is e can be trimmed
while 1/(ratio (1 + e)) stays in that range. The testbench prints that room on both sides as
gt_reach_low_pct and gt_reach_high_pct.

With the extracted filter in the whole macro, `signoff sim signoff/picvex.toml rotate --corner tt
--samples 0` gives 1.10 degrees RMS phase, 0.33 dB RMS gain and a largest step error of 1.88 degrees,
with the trim ending at GT = 6 and ST = 4.

The I output is 219 mV at tt here against 345 mV on the schematic with 3 to 4 fF of estimated wiring, so the
drawn filter costs about 4 dB of LO at the VGA inputs. `signoff sim signoff/picvex.toml swing --corner
slow_cold --samples 0` gives 143.2 mV into the mixer quad with the extracted filter, against 181.9 mV
with the first cut's schematic filter and the 200 mV that the amplitude row asks for.
