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

## Attempts

None of them is in the circuit yet. Attempt 4 met the amplitude but missed the RMS phase at
slow_cold, a row that the circuit meets, so it stays on the branch `amplitude-hot` and the row
amplitude_slow_hot stands in `signoff/pending`.

Attempts 1 to 3 are plain ngspice transients of the whole macro on the swing run's decks, trap at
2 ps, states 0 and 8 at 24.0 and 24.25 GHz, the smallest half peak-to-peak of the output (the
bench's four states and three frequencies read about 2 % lower on the slow die at 85 C), and
`signoff sim` runs of the swing bench where marked. "Slow hot" is ss and wcs at 85 C and 2.375 V.

| Attempt | Change | Slow hot | Slow_cold | tt | Current at tt |
|---|---|---|---|---|---|
| 0 | the circuit as it stands | 126.7 mV (bench) | 219.9 mV (CI) | 270.3 mV (CI) | 28.64 mA (CI) |
| 1 | summing shunt removed, coil 0.275 nH, input stage rppd, output followers 1.0 mA, DAC references 1.2 times from an rsil/rppd master (below) | 201 mV | 260 mV | 287 mV | 29.52 mA (op of state 0) |
| 2 | as 1 with the VGA followers and the output followers on the master's sink line, coil 0.28 nH | 207.4 mV (bench) | 219.3 mV (bench) | 294.1 mV (bench) | 29.26 mA (supply bench) |
| 3 | output followers on the constant line at 1.1 mA behind 300 ohm of rppd, references 1.17 times, coil 0.275 nH | 211.4 mV (bench) | 224.4 mV (bench) | 270.0 mV (bench) | 29.36 mA (supply bench) |
| 4 | references 1.15 times behind 200 kohm and 1 pF, lower-pair level from the master, output followers 1.2 mA, GT leg switches resized | 212.7 mV (CI) | 220.5 mV (CI) | 269.7 mV (CI) | 29.54 mA (CI) |

The master of attempts 1 to 4 is a 50 uA copy of the IREF master through an NMOS diode with 4.9 kohm
of rsil in its source, and a matching NMOS with 5.0 kohm of rppd in its source, so it carries 50 uA
times the rsil-to-rppd ratio (+13 % at 85 C, -11 % at -20 C, +2 % on the slow passives). It is fed
from IREF, so it adds no start-up case. Its PMOS diode sets the DAC references, the GT legs and, in
attempts 2 to 4, a sink line for the VGA followers on the core's NBHV pin.

- Attempt 1 met the row by under 1 %.
- Attempt 2 met it, but its output followers cut off at tt and slow_cold (follower floor -0.01 and
  0.045 in the swing bench): the tracking line gave them 11 % less current at -20 C, and the larger
  swing at tt took all of 1.0 mA. On the constant line, 1.3 mA behind 100 ohm still read 0.17 at tt.
- Attempt 3 read 0.199 for the output followers' floor at tt and 0.191 in the walk, raised the RMS
  phase on the slow die at 85 C from 1.91 to 2.21 degrees (design note on the GT legs in triode),
  and put 1.513 V on the lower pairs in the LO run at slow_cold, 85 C and 2.625 V, and 1.521 V
  0.26 us after IREF arrived, when the larger references pulled their tails to 0.2 V before their
  bases had settled.
- Attempt 4 (clean-clone CI of its commit on `amplitude-hot`) met amplitude_slow_hot at 212.7 mV and
  every other swing, walk, headroom (1.383 V), supply and quiet row. It missed rms_phase at
  slow_cold on 2 of the 20 samples (2.037 and 2.015 degrees) and gt_i_phase at fast_hot (1.086
  degrees, 0.996 on the circuit as it stands), and read 2.020 degrees on sample 6 at the slow die's
  hot end. Both slow_cold samples drew an I/Q mismatch of 10 to 11 % before the trim, so GT stepped
  from 8 to 5 and turned the I phase by 2.0 degrees (design review F18); the worst sample of the
  circuit as it stands drew 8.5 % and reads 1.81 degrees. The new devices in the bias cell change
  every later device's mismatch draw, so the samples of the two circuits are different dies.

A coil of 0.27 nH with references 1.12 times cost slow_cold its margin (207 mV) and took the fast
die at -20 C and 2.375 V to 185 mV, so 0.275 nH is the lower end.

## What is left

The amplitude needs the lower pairs' Ic / VT held over temperature, and attempt 4 shows that a
tracking master does it within the supply row (29.54 mA at tt). What it misses is the final GT
step's I phase on dies that need three GT codes (design review F18), which comes with the
quad-current hold.
