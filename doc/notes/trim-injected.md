# Injected trim cases on the drawn filter

The trim bench adds a gain error at the Q DAC reference and a cap_cmim across the second-stage
capacitors of one filter branch, solves both so that each case reads 12.5 % and 6.25 degrees at the
nominal codes, and then runs the production trim. With the merged circuit (extracted filter and VGAs,
`signoff sim signoff/picvex.toml trim --corner tt --samples 0`) the four cases give:

| Case | Q reference (uA) | Injected cap (um square) | ST | GT | Skew left (deg) | GT step's I phase (deg) | RMS phase after trim (deg) |
|---|---|---|---|---|---|---|---|
| plus_plus | +80.5 | 3.44 on I | 7 | 12 | -2.28 | 1.64 | 1.48 |
| plus_minus | +42.8 | 6.49 on Q | 0 | 14 | -5.85 | 2.37 | 2.47 |
| minus_plus | +9.7 | 5.68 on I | 7 | 2 | 2.21 | -2.95 | 1.51 |
| minus_minus | -31.0 | 3.54 on Q | 0 | 5 | 0.26 | -1.34 | 1.35 |

The plus_minus case misses the specification's 2.0 degrees. Every case still measures 12.3 to 12.5 %
and 6.25 to 6.31 degrees before trim.

## Why plus_minus fails

- The extra Q current (about 17 % above nominal, because the filter's own I/Q of 1.046 is added to the
  12.5 %) also advances the Q phase in the VGA, so the bench needs 64 fF across C2QP and C2QN to reach
  -6.25 degrees at the output. The minus_minus case needs only 19 fF.
- The skew bank sits on the same two nodes as that cap, and those nodes already carry the VGA
  followers and 15 to 21 fF of wiring. The injected cap moves them far up the arctangent, and every
  unit then turns Q by less than half as much. On the ppf testbench with the cap added (tt), ST = 4 to ST = 0 gives 8.2
  degrees without injection and 3.35 degrees with 55 fF injected. In the trim bench ST = 0 takes back
  2.78 of the 6.25 degrees.
- GT then rises from 8 to 14 and turns I by 2.37 degrees in the same direction as the injected skew,
  so 5.85 degrees are left.
- Each unit is lossy (its switch resistance is close to the reactance of its plates at 24 GHz), so Q
  grows by about 1.9 % a step as units are switched off. At ST = 0 the trim needs 16 % more I, which
  is at the top of GT's range.

The injected cap and the bank act on the same node, so ST = 0 can only undo the cap when the lower
four units remove at least as much effective capacitance as the bench adds. A larger bank makes the
node heavier at ST = 4, which raises the cap that the bench needs in turn.

## Attempts

Attempts 1 to 3 ran the trim bench's plus_minus case on the extracted netlist of the merged layout
with the changed values edited into it, not on a new extraction. Their ratio drift comes from the
ppf testbench's 27 C reference run on the same netlists at fast_hot and slow_cold. Attempt 4 was
drawn, passed DRC and LVS in `signoff run signoff/ppf.toml`, and ran `signoff sim
signoff/picvex.toml trim` and `rotate --corner tt --samples 0`.

| Attempt | Change | plus_minus after trim (deg) | What ruled it out |
|---|---|---|---|
| 1 | Stage 2 arms 20 um long (about 73 ohm), I/Q at ST = 4 then 1.001 | 2.21 | ratio drift 3.60 % at fast_hot (1.35 % merged) |
| 2 | Stage 2 arms 17 um, lower units 21 % larger in area, 6.3 fF fixed on Q | 2.08 | ratio drift 4.65 % at fast_hot |
| 2a | Stage 2 arms 15 um, lower units 35 % larger, 3.6 fF fixed on Q (below what the kit's generator draws) | 2.11 | ratio drift 5.36 % at fast_hot, GT at 15 with 6.8 % gain error left |
| 3 | Q arms 10 um, I arms 13 um, stage 1 70.5 fF, C2I 24.6 fF, lower units 21 % larger, 6.3 fF fixed | 1.54 (ST 1, GT 15) | drawn with C2I 27.1 fF and smaller upper units: DRC and LVS clean, but ratio drift 8.4 % at slow_cold and 9.7 % at fast_hot, and 3.4 to 3.8 degree steps |
| 4 | Lower units 21 % larger (10.6 to 15.5 fF), 6.3 fF fixed on Q, C2I 39.8 fF | 2.18 | skew at ST = 4 moves to -1.49 degrees at tt, the nominal trim keeps ST = 3, and rotate's gt_reach_low falls to 14.95 % against 15 (16.3 % merged) |

Attempt 4 otherwise helped. Its ratio drift was 1.18 % at slow_cold and 2.09 % at fast_hot (2.21 %
and 1.35 % merged), gt_i_phase fell from 0.85 to 0.37 degrees at tt, and rms_phase read 1.25 against
1.22 degrees. Centring its skew needs a fixed Q capacitor below 2 um square, which the kit's
cap_cmim generator does not draw (LVS then finds 4 um² against 2.25 um², and Metal5 spacing fails),
or more C2I, which raises I/Q at ST = 4 and takes rotate's gt_reach_high (15.7 % merged) below 15 %.

Every change that gave the bank more leverage on the Q node (shorter stage 2 arms, a smaller stage 1
capacitor) also moved the filter away from the point where its I/Q ratio is flat in RC, and the ratio
drift is already an open row. The merged filter is kept, and the trim_after row stays open with 2.47
degrees. About 2.4 degrees of the residue come from the GT step's I phase in the VGA, and with that
step flat the plus_minus case would end near 3.5 degrees of skew.

## Bench memory

Two later runs of the unchanged circuit stopped in the plus_plus case with ngspice's warning that it
was approaching its data limit (4.58 of 4.74 GB). Every AC run keeps a plot of the whole extracted
core, and one case makes hundreds of them. The bench now destroys the finished plots after each
measurement, the sweep before trim and the trim itself, and reads all results from the printed tables
as before. The plus_plus case then gives the same figures to the last digit (1.4773 degrees after trim).
