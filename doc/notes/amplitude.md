# Output amplitude at slow_cold with the drawn core

## What failed

With the filter and both VGAs drawn and extracted, the swing bench read 76 mV at tt with the
first cut's summing coil. The drawn core carries far more wiring than the estimates did: 24 to 35 fF
on each filter stage output, about 65 fF on each VGA's lower-pair bases, 51 fF on its follower
emitters and 34 fF a VGA on SP and SN. The summing tank fell below 24 GHz, and the VGA input
followers lost about 7 dB into the coupling capacitors and the 30 Nx of bases behind them (AC at
24.125 GHz, state 0, tt: filter output 81 mV, follower emitters 35 mV, lower-pair bases 28 mV).

The specification's row asks for 200 mV at every corner. The supply row (30 mA at tt) leaves no room
to buy the gain with current, so every attempt below trades current between stages or removes
capacitance.

## Attempts

Swing bench at slow_cold (`signoff sim signoff/picvex.toml swing --corner slow_cold`, trimmed
codes, trap at 2 ps), extracted filter and VGAs:

| Attempt | Change | Amplitude (mV) | Macro current at tt, op of state 4 (mA) |
|---|---|---|---|
| 1 | Summing coil 0.38 to 0.30 nH, so the node peaks at 24.5 GHz at tt and 23.5 at slow_cold | 137 | 28.5 |
| 2 | Summing shunt 775 ohm to 1.4 kohm; output followers 2.2 to 1.7 mA; input stage 2 to 2.4 mA with 4.2 mA followers | 165 | 29.1 |
| 3 | Output followers 1.3 mA; input stage 2.8 mA with 4.6 mA followers | 173 | 29.5 |
| 4 | VGA layout: base and emitter tracks next to the device row, straps apart, 0.2 um buses; coupling capacitors 1.35 pF (VGA layout note) | 186 | 29.5 |
| 5 | Summing shunt 2.1 kohm and coil 0.29 nH (small-signal gain at 24 GHz, slow_cold: 1.10 before attempt 4, 1.37 after this one) | in the sign-off run | 29.5 |

The input stage's followers stay at 20 % of their bias at the trough of the LO cycle in attempt 3
(follower_floor_swing 0.212 at slow_cold), so the stage's gain can't rise without more follower
current. The remaining capacitance on the VGA bases sits mostly in the unit strips' Metal4 buses
(28 of 52 fF); moving them up a layer is the next layout step.

## The drawn core

With the filter and both VGAs drawn as one cell (note on the core layout), each VGA's SP and SN
reach the summing node on 190 to 195 um of TopMetal2, and the node carries 29 to 30 fF more a side.
The summing tank fell from 24.6 to 23.4 GHz (AC sweep of the core bench, tt) and the swing bench
read 145.2 mV at slow_cold. The input stage's tank did not move (peak at 23.6 GHz at slow_cold and
24.0 at tt with the drawn core and with ideal wires alike), because the core's FP and FN carry the
filter's own wiring only, so its coil stays.

The summing shunt was 300 um of rsil, and the kit's model gives it about 20 fF of substrate
capacitance at each end, as much as the core's summing wires add. An rppd shunt of the same
resistance is 7.8 um long and adds under 1 fF, and its resistance barely moves with temperature
(rsil loses 14 % at -20 C). AC at 24.125 GHz, the core bench's deck at state 0, ST = 4, GT = 8,
output into the mixer quad for a 200 mV LO EMF:

| Summing coil and shunt | slow_cold | tt | fast_hot |
|---|---|---|---|
| 0.29 nH, 2.1 kohm rsil, filter and VGAs joined by ideal wires (before the core) | 275 mV | 336 mV | |
| 0.29 nH, 2.1 kohm rsil, drawn core | 197 mV | 300 mV | 363 mV |
| 0.26 nH, 2.1 kohm rsil, drawn core | 247 mV | 288 mV | 261 mV |
| 0.28 nH, 2.1 kohm rppd (7.8 um), drawn core | 267 mV | 314 mV | 282 mV |
| 0.28 nH, 3.2 kohm rppd (12 um), drawn core | 281 mV | 332 mV | 295 mV |
| 0.28 nH, 4.2 kohm rppd (16 um), drawn core | 288 mV | 342 mV | 302 mV |

The node now peaks at 24.0 GHz at slow_cold, 24.6 at tt and 25.2 at fast_hot with 0.28 nH and
4.2 kohm of rppd, and the coil's own loss sets the Q near 9. The swing bench with the drawn core
(`signoff sim signoff/picvex.toml swing --corner C --samples 0`):

| Corner | amplitude_mv | follower_min_frac | h2_dbc |
|---|---|---|---|
| tt | 275.9 | 0.207 | -70.3 |
| slow_cold | 232.5 | 0.218 | -73.3 |
| fast_hot | 243.4 | 0.226 | -67.8 |

slow_cold keeps 16 % over the 200 mV row. The VGA bench in `signoff/vga.toml` loads its two VGAs
with the same output stage and still passes (note on the VGA layout).


## Bias currents at their design values

The bias mirror resized for matching (note on the bias matching) brought every copy back to its
design current, about 4 % under what the short mirror gave. The clean-clone sign-off of the drawn
core with that bias then read 205.6 mV at fast_hot (24.0 GHz, state 0), 227.0 at slow_cold and 254.0
at tt, and the input stage's follower floor fell to 0.197 at tt and in the walk, under the project's
0.2. An AC sweep of the macro at state 0 (GT 8, ST 4, rotate's deck with the decoder's lines held)
put the summing node's peak at 24.75 GHz at tt, 25.35 at fast_hot and 24.0 at slow_cold, so fast_hot
lost most at the bottom of the band.

- The input stage's follower sinks are 23 fingers of 5.13 um (118 um, 2.6 % more), which gives
  4.46 mA and puts the floor back at 0.208 at tt (swing, tt, `signoff sim`).
- The summing coil is 0.285 nH, which puts the peak near 24.5 GHz at tt, 23.85 at slow_cold and
  25.15 at fast_hot (the same AC sweep). 0.29 nH gave 208.5 mV at slow_cold and 244.6 at fast_hot,
  under the 5 % margin at slow_cold, so the middle value was taken.

| Summing coil | slow_cold | fast_hot |
|---|---|---|
| 0.28 nH (clean-clone sign-off) | 227.0 mV | 205.6 mV |
| 0.29 nH | 208.5 mV | 244.6 mV |
| 0.285 nH | 219.9 mV | 225.5 mV |

The last two rows are `signoff sim signoff/picvex.toml swing --corner C --samples 0` with the wider
follower sinks. The follower floor read 0.223 and 0.224 at slow_cold and fast_hot with 0.285 nH.
