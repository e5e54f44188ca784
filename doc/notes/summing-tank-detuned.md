# Summing tank detuned by the unit-cell VGA, and the input stage's current

## What failed

Once the VGA slices were built from unit cells, the summing node's gain (summing node over filter
output, state 0) peaked at 21 GHz at tt and 20.5 GHz at slow_cold. At 24 GHz it was 35 to 45 % below
its peak, and the output was 230 mV at slow_cold with the first cut's coil (0.51 nH). At the same
time the input stage's followers had to grow for the new filter: its input is about 47 ohm a side,
and the followers fell to 3 % of their bias once per LO cycle at tt. Sinks of 4.2 mA kept them at
20 %, but the macro then drew 30.5 mA at the operating point of state 4, over the 30 mA limit.

## Cause

Every unit cell brings its own quad collectors and wiring to SP and SN, so the node carries more
capacitance than the first cut's four slices. The filter's first stage (100 ohm arms, 90 fF) is a
lower impedance than the 66 ohm a side of the plan, so the followers need more peak current for the
same swing.

## Fix

- The summing coil is 0.38 nH, and its shunt 775 ohm (rsil, 1 um by 110 um), so the node peaks at
  24.5 GHz at tt, 23.5 at slow_cold and 25.5 at fast_hot. The input coil is 1.9 nH (peak at 24 GHz at
  tt). The chain's small-signal gain at 24 GHz then rose from 1.07 to 1.8 at slow_cold.
- With that gain in hand, the input stage runs at 2 mA (it was 3 mA), so the filter sees about
  270 mV peak differential at tt, and each follower sink is 3.6 mA (sg13_hv_nmos, 90 um) behind
  150 ohm of rsil. The centre-tap resistor is 125 ohm to keep the collectors 0.25 V below VCC.

## Results

Plain ngspice on the schematic netlists, state 0, GT = 8, ST = 4, 1.2 ns transient at a 1 ps step,
last 0.4 ns:

| Corner | Output peak (mV) | Input followers, smallest / mean current (mA) | VGA input followers | Output followers |
|---|---|---|---|---|
| tt | 375 | 0.82 / 3.76 | 0.28 / 0.97 | 0.63 / 2.21 |
| slow_cold | 276 | 0.76 / 3.55 | 0.22 / 0.84 | 0.85 / 2.07 |
| fast_hot | 386 | 0.99 / 3.96 | 0.36 / 1.11 | 0.79 / 2.32 |

The macro draws 28.6 mA at the operating point of state 4 at tt (mixer excluded). The rotate bench at
tt (`signoff sim signoff/picvex.toml rotate --corner tt --samples 0`) gave 0.54 degrees RMS after trim
with the higher-Q summing node, so the node's Q does not bring back a code-dependent phase.
