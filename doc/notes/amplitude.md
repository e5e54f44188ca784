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
