# ppf: rsil and cap_cmim filter with a graded skew bank

## Design

The filter is two RC polyphase stages in rsil and cap_cmim only. The LO drives the I inputs (FP, FN)
and the Q inputs sit on qcm, which two 6 kohm rhigh parts hold at the LO common mode and which carries
no AC by symmetry. Every arm is a 100 ohm rsil, 2 um wide. Stage 1 has 95 fF (pole at 16.8 GHz).
Stage 2 has 37.6 fF on the I branch. The Q branch has no fixed capacitor: the switched units (41 fF
at ST = 4) and the bus pair of the channel (about 4 fF) set its pole. The drawn wiring adds 2 to 5 fF
beside every filter capacitor (the bus pairs in the layout note) and 15 to 21 fF from every stage
output to ground, to the SK lines or to inner nodes of the banks.

The skew bank has seven units from mid_ip to QP and seven from mid_in to QN, switched in thermometer
order by SK0 to SK6. Each unit is two plates of twice its value in series through an sg13_lv_nmos,
and both inner nodes return to ground through 20 kohm of rhigh. The I branch carries the same
fourteen units with their gates held off, across C2IP and C2IN, so that both branches see the same
junction and plate load.

| Unit | SK line | Value on (fF) | Plate side (um) | Switch W (um) |
|---|---|---|---|---|
| 0 | SK0 | 8.44 | 3.30 | 1.69 |
| 1 | SK1 | 9.59 | 3.52 | 1.92 |
| 2 | SK2 | 10.80 | 3.74 | 2.16 |
| 3 | SK3 | 12.51 | 4.03 | 2.50 |
| 4 | SK4 | 21.09 | 5.25 | 4.22 |
| 5 | SK5 | 25.69 | 5.80 | 5.14 |
| 6 | SK6 | 25.69 | 5.80 | 5.14 |

Units 0 to 3 give about 2.3 degrees a step at tt and units 4 to 6 about 2.4 to 3.4. The upper units
are at the largest plate that the bank rows hold inside the filter's outline, and the lower units
are sized so that both halves of the range are equal at ss with wcs passives and 27 C, the corner
where the reach is shortest. The switch is 0.2 um wide for every fF of its unit.

## Testbench

The testbench drives the filter through the input stage and loads it with both VGAs, from the
cells' own netlists (the input stage and the bias as schematics, the VGA as drawn), at GT = 8 and
state 0. Every unit loads its VGA's input alike whether it is on or off, so one state serves every
ST code. The filter and the VGA are the cells listed in `signoff/ppf.toml`, so the VGA's DRC and
LVS run there too and the testbench gets its extracted netlist. The input stage, the output stage
and the bias are not listed, and signoff keeps the deck's own `.include` of their netlists. This was
checked by running the deck through `signoff sim`: the unlisted cells and their nested includes
appear in the run's deck.

The first testbench drove the filter from ideal 2.6 mA sinks and loaded it with 0.8 mA followers into
60 fF and a fixed collector, where the macro has 4.6 mA sinks behind 150 ohm and 1 mA followers into
1.35 pF and 15 units of bases. With the first drawn bank it gave 8.28 / 7.70 degrees of reach at tt,
while the macro's output gave +7.32 / -6.81. On the new testbench the same bank reads 7.33 / 6.81
degrees at tt, which the macro reproduces, and 6.84 / 6.89 at slow_cold and 7.35 / 6.81 at fast_hot
(`signoff run signoff/ppf.toml`, extracted filter and VGA), so the locked row failed. The GT range
that the testbench used to print from a constant step was removed, because rotate measures it.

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

### Resizing on the real loads

On the real loads the first drawn bank reached 6.01 / 5.83 degrees at ss with wcs passives at the
trim's 27 C and 2.5 V, 17 % short. The attempts below ran the testbench deck that `signoff sim
signoff/ppf.toml ppf` writes, in plain ngspice, with the extracted filter's plates and switch widths
edited in place, at that corner:

| Attempt | Change | Reach down / up (deg) | Largest step over mean |
|---|---|---|---|
| 1 | Units 4 to 6 all at the largest plate (5.80 um) | 5.89 / 6.49 | 1.54 |
| 2 | As 1, lower plates 7 % larger, fixed Q capacitors 2.0 um (the generator's smallest) | 7.46 / 6.51 | 1.38 |
| 3 | Switches at 0.3 and 0.14 um a fF, first bank | 6.20 / 5.48 and 5.17 / 5.91 | 1.14 and 1.25 |
| 4 | First lower units with 0.3 um a fF, upper plates 5.50, 5.80 and 5.80 um, fixed Q 2.0 um, C2I 5.2 um | 7.18 / 6.28 | 1.27 |
| 5 | First lower units, fixed Q 2.0 um, C2I 5.2 um | 6.67 / 7.03 | 1.53 |
| 6 | Fixed Q capacitors removed, lower plates 7 % larger | 8.77 / 6.84 | 1.20 |
| 7 | Fixed Q capacitors removed, lower plates 2 % smaller than the first bank, C2I 4.95 um (drawn) | 7.57 / 7.59 | 1.31 |

Every fF on the Q nodes at ST = 4, switched or fixed, lowers every unit's effect, and the wider
switches add junction load where the narrower ones add loss. The fixed capacitor only loaded the
node, so the lower units took over its share and the upper units went to the largest plate that the
rows hold. Attempt 7 was drawn. Its layout keeps the filter's outline and port positions, passes DRC
and LVS in `signoff run signoff/ppf.toml`, and its extraction reads 8.05 / 7.88 degrees at that
corner on the macro, more than the edited netlist because the fixed capacitors' wiring went too.

## I/Q ratio drift from 27 C

With the resized bank, the ratio at ST = 4 moves by 0.55 % from 27 C to -20 C at slow_cold and by
3.15 % from 27 C to 85 C at fast_hot on the extracted filter, against the project's limit of 1.5 %
(before the resize 2.47 % and 1.27 % on the same testbench). The rsil arms carry +3100 ppm/K, so RC
moves by about 18 % from 27 to 85 C, and the I/Q ratio of a two-stage filter is flat in RC only near
the middle of its stagger. Without the fixed Q capacitor the Q pole sits higher and the hot corner
lands further down the slope. A larger C2I moved it back only a little: 5.45 um against 4.95 um took
the drift at the hot end from 3.7 to 2.9 % and moved the skew at ST = 4 by 1.5 degrees (trial decks
as above, ff with bcs at 27 C and 85 C). The corners already sit at 0.77 and 1.25 of nominal RC at
27 C. An ideal solve of the plain filter over every pole pair from 15 to 45 GHz with equal arms found
no drift under 2.55 %. The first cut met the row with rhigh in series in every arm, but that filter
spread by 25 % with process and is not the specified rsil and cap_cmim filter. The row stays open in
the pending list, and its cost is judged by rms_phase at the hot and cold corners after a 27 C trim.

## Results

`signoff sim signoff/picvex.toml ppf --corner tt,slow_cold,fast_hot --samples 0` (extracted filter
and VGAs, 24.125 GHz, ST = 4 unless stated). `signoff run signoff/ppf.toml` gives the same skew figures.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Reach from ST = 4 down to ST = 0 (deg) | 9.35 | 8.95 | 9.20 |
| Reach from ST = 4 up to ST = 7 (deg) | 8.95 | 9.21 | 8.85 |
| Step, smallest and largest (deg) | 2.32 / 3.36 | 2.14 / 3.42 | 2.29 / 3.31 |
| Largest step over mean step | 1.29 | 1.32 | 1.28 |
| Skew at ST = 4 (deg) | 0.83 | 2.02 | 0.30 |
| I/Q ratio at ST = 4 | 1.003 | 1.013 | 1.008 |
| Largest Q amplitude change a step (%) | 1.55 | 2.09 | 1.09 |
| Loss from the filter input to I (dB) | 11.5 | 11.2 | 11.7 |
| Ratio drift from 27 C (%) | 0 | 0.55 | 3.15 |
| Skew drift from 27 C (deg) | 0 | 0.08 | 0.02 |

At the macro's output, `signoff sim signoff/picvex.toml reach --corner CORNER --samples 0` measures
the Q-only state against the I-only state at every ST code, GT = 8, 27 C and 2.5 V with each
corner's process and passives:

| Corner's process | Reach down (deg) | Reach up (deg) | Largest step over mean | I/Q at ST = 4 |
|---|---|---|---|---|
| tt | 9.35 | 8.94 | 1.29 | 1.008 |
| ss, wcs passives | 8.05 | 7.88 | 1.30 | 1.019 |
| ff, bcs passives | 10.46 | 10.16 | 1.29 | 1.051 |

The first drawn bank gave +7.32 / -6.81 degrees there at tt and +6.01 / -5.83 for ss with wcs
passives.

`signoff sim signoff/picvex.toml rotate --corner CORNER --samples 0` after a 27 C trim, with the GT
reference of this round (design note on the GT reference):

| Corner | RMS phase (deg) | RMS gain (dB) | Largest step error (deg) | GT | ST |
|---|---|---|---|---|---|
| tt | 1.08 | 0.28 | 1.22 | 8 | 4 |
| slow_cold | 1.53 | 0.28 | 1.60 | 7 | 4 |
| fast_hot | 1.14 | 0.31 | 1.47 | 6 | 4 |

Against the first bank (1.20, 1.40 and 0.71 degrees with the same reference mirror) the larger steps
leave a larger skew residual after the search (up to half of 3.4 degrees), and fast_hot carries the
larger ratio drift. Over the 20 fixed seeds at slow_cold (`rotate --corner slow_cold --samples 20`)
the RMS phase reads 1.29 to 1.91 degrees, against 1.67 at worst in the last CI run. The worst seed
(7) starts with I 11.9 % above Q, keeps ST = 3 and steps GT from 8 to 4, which turns I by 2.75
degrees (design note on the GT phase) and, because the trim then predicted with 2.6 % a code, ended
with I 2.3 % below Q. The row holds with 0.09 degrees to spare, and the stretch row of 1.5 degrees
is missed on 12 of the 20 seeds and on the nominal die. At fast_hot (`rotate --corner fast_hot
--samples 20`) the seeds read 0.78 to 1.85 degrees, the worst again seed 7 (I 14.4 % above Q, ST = 3,
GT 8 to 3, I turned by 2.94 degrees). At tt the seeds read 1.02 to 1.41 degrees (`rotate --corner tt
--samples 20`).

With the trim reading the GT step from the circuit, the input-stage sinks widened and the summing
coil at 0.285 nH, the clean-clone run of commit 974f6fc reads 1.07 to 1.49 degrees over the tt seeds
and the nominal die, 1.42 to 1.81 at slow_cold (worst seed 19) and 0.88 to 1.70 at fast_hot. Seed 7
at slow_cold now ends at GT 7 and ST 5 with I 0.04 % above Q (1.42 degrees).

## Trim with injected errors

These figures are from the first drawn bank and the old GT reference. The trim bench was not run
again with the resized bank.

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
