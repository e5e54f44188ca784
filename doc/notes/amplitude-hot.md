# Output amplitude on the slow die at the hot end

## What failed

The specification's amplitude row holds at every corner, and the range takes in the slow process
and passives (ss MOS, wcs rsil, cap and HBT) at 85 C and 2.375 V, which the locked corners leave
out: they pair slow with cold. The swing bench there read 126.7 mV against 200
(`signoff sim signoff/picvex.toml swing --corner slow_cold --at temp=85 --at vdd=2.375` on the
committed circuit of the core layout note, trimmed codes GT 7 and ST 4). The input stage's
followers fell to 0.163 of their bias at the same point.

## Cause

AC at 24.125 GHz, state 0, GT 7, ST 4, from the 200 mV LO EMF to each node, with the extracted core
(plain ngspice on the swing run's decks, one thread):

| Node | tt | slow, -20 C | slow, 27 C | slow, 85 C, 2.375 V | fast_hot |
|---|---|---|---|---|---|
| filter input (FP, FN), mV | 332 | 296 | 332 | 362 | 351 |
| filter I output, VGA follower base | 85 | 79 | 83 | 85 | 88 |
| VGA follower emitter | 38 | 31 | 31 | 30 | 43 |
| lower-pair bases | 33 | 27 | 27 | 26 | 37 |
| summing node | 334 | 293 | 245 | 189 | 285 |

- Every tail was a copy of the constant IREF, so each lower pair's gm = Ic / VT fell by 30 % from
  -20 to 85 C, and the VGA's gain from its bases to the summing node with it (10.9 to 7.3 on the
  slow die).
- The VGA input follower drives a coupling capacitor into 30 Nx of bases. Its output resistance
  (re plus the filter's resistance over the HBT's current gain at 24 GHz) is comparable with that
  load, so it loses 6 to 9 dB, most on the slow HBT and at the hot end, where re = VT / Ic is
  largest.
- The input stage's centre-tap resistor and the follower sinks' isolation resistors were rsil,
  whose drop grew by a third on the slow die at 85 C, so the sinks left saturation at 2.375 V and
  carried 3.9 mA of their 4.46.
- The filter's Q output falls about 5 % against I on the slow die at 85 C after a 27 C trim (the
  filter drift of the crossed-corner note), so the Q states are the lowest there.

The filter output itself stays within 1 dB from -20 to 85 C on the slow die, because the input
stage's rsil shunt rises with the filter's own rsil.

## Fix

- A second master in the bias cell sets the DAC references, the GT legs, the lower-pair level and
  a new sink line NBVG for the VGA followers, which feeds the core's NBHV pin. A 50 uA copy of the
  IREF master runs through an NMOS diode with 4.9 kohm of rsil in its source; the matching NMOS has
  5.0 kohm of rppd in its source, so it carries 50 uA times the rsil-to-rppd ratio (+13 % at 85 C,
  -11 % at -20 C, +2 % on the slow passives), and its PMOS diode is the master. It is fed from IREF,
  so there is no start-up case.
- The DAC references are 1.15 times their former current at 27 C (a unit carries 0.29 mA). Their
  copies sit behind 200 kohm and 1 pF, as the sink lines do, so the larger tails come up after the
  lower-pair bases have settled when IREF arrives.
- The lower-pair level's diode takes its current from the same master, so it runs at the lower
  pairs' density at every temperature, and the DAC node rises with the tails. That keeps the lower
  pairs' Vce down at 85 C and 2.625 V.
- The summing shunt is gone, so the coil's own loss sets the Q near 10, and the coil is 0.275 nH,
  centred on the slow die.
- The input stage's centre-tap and isolation resistors are rppd, whose drop does not grow with
  temperature.
- The output followers stay on the constant sink line, because their load current follows the
  swing, which is largest at the cold and typical corners. They run at 1.2 mA behind 300 ohm of
  rppd, which draws less of the sink's drain capacitance than the 100 ohm of rsil did.
- The GT legs' switches were resized on the way (design note on the GT legs in triode).

## Attempts

Plain ngspice transients of the whole macro on the swing run's decks, trap at 2 ps, states 0 and 8
at 24.0 and 24.25 GHz, the smallest half peak-to-peak of the output; the bench's four states and
three frequencies read about 2 % lower on the slow die at 85 C. "Slow hot" is ss and wcs at 85 C
and 2.375 V. The last two lines are `signoff sim` runs of the swing bench.

| Attempt | Change | Slow hot | Slow_cold | tt | Current at tt |
|---|---|---|---|---|---|
| 0 | committed circuit | 126.7 mV (bench) | 219.9 mV (CI) | 270.3 mV (CI) | 28.48 mA (op of state 0) |
| 1 | summing shunt removed, coil 0.275 nH, input stage rppd, output followers 1.0 mA, DAC references 1.2 times from the rsil/rppd master | 201 mV | 260 mV | 287 mV | 29.52 mA (op) |
| 2 | as 1 with the VGA followers and the output followers on the master's sink line, coil 0.28 nH | 207.4 mV (bench) | 219.3 mV (bench) | 294.1 mV (bench) | 29.26 mA (supply bench) |
| 3 | output followers back on the constant line at 1.1 mA behind 300 ohm of rppd, references 1.17 times, coil 0.275 nH | 211.4 mV (bench) | 224.4 mV (bench) | 270.0 mV (bench) | 29.36 mA (supply bench) |

- Attempt 1 met the row by under 1 %.
- Attempt 2 met it, but its output followers cut off at tt and slow_cold (follower floor -0.01 and
  0.045 in the swing bench): the tracking line gave them 11 % less current at -20 C, and the larger
  swing at tt took all of 1.0 mA. On the constant line, 1.3 mA behind 100 ohm still read 0.17 at tt.
- Attempt 3 met every swing row but read 0.199 for the output followers' floor at tt and 0.191 in
  the walk, and it raised the RMS phase on the slow die at 85 C to 2.21 degrees (design note on the
  GT legs in triode). Its headroom run at slow_cold, 85 C and 2.625 V read 1.513 V in the LO run and
  1.521 V 0.26 us after IREF arrived, on the lower pairs, whose tails the larger references pulled
  to 0.2 V before their bases had settled.
- The circuit as described under Fix is attempt 4; the README gives its figures.

A coil of 0.27 nH with references 1.12 times cost slow_cold its margin (207 mV) and took the fast
die at -20 C and 2.375 V to 185 mV, so 0.275 nH is the lower end.

## Cost

The macro's current at tt rises from 28.64 mA to the README's figure. The tails rise with
temperature, so the macro draws about 1.7 mA more at 85 C than at 27 C, where the specification
sets no limit.
