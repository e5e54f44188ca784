# Output amplitude on the typical die at the hot end

## What failed

The specification's amplitude row holds at every corner, and the range takes in the typical process
and passives at 85 C and 2.375 V (VDDD 1.08 V), which no locked corner runs. There the output into
the mixer quad fell to 198.1 mV at state 8 and 24.0 GHz (plain ngspice on the swing run's deck,
trap at 0.5 ps, codes trimmed at 27 C and 2.5 V to GT 8 and ST 4). The project's row
amplitude_typical_hot now runs the swing bench at that point.

The swing bench at its 2 ps step read 200.02 mV there and passed. At the bench's own point and
window, the figure moves with the maximum step (plain ngspice, state 8, 24.0 GHz, circuit of commit
5f84229):

| Method | 2 ps | 1 ps | 0.5 ps | 0.25 ps |
|---|---|---|---|---|
| trap | 200.0 mV | 199.0 mV | 198.1 mV | 197.9 mV |
| gear | 193.3 mV | 198.2 mV | 198.6 mV | |

The swing bench now runs trap at 1 ps, which reads 199.05 mV on that circuit (swing at tt, 85 C,
2.375 V and VDDD 1.08 V, `signoff sim`), under the row. What is left of the step error is about
1 mV, 0.5 % of the figure.

## Cause

- Every tail copies the constant IREF, so each lower pair's gm = Ic / VT falls by 16 % from 27 to
  85 C, and the VGA input followers' re = VT / Ic rises with it. The typical die reached the hot,
  low-supply end with no margin.
- The GT switches widened for the GT legs in triode let every leg that is on at GT 8 carry its full
  share when hot, so both DAC references lost about 0.9 % there. The same deck with the six switches
  back at 1 um gave 199.9 mV (0.5 ps).

Tails that rise with temperature are the quad-current hold of design review F18, which comes with
the model (design note on the output amplitude at the hot end).

## Attempts

The amplitude is the swing bench at 1 ps at the failing point, and the other figures are the rotate
bench on the nominal die (`signoff sim`, `--samples 0`).

| Attempt | Change | Amplitude | What else moved |
|---|---|---|---|
| 1 | DAC reference mirrors Mpq and Mpi 4 % wider (131.4 um) | 207.8 mV | 28.99 mA at tt; GT step 3.09 % a code at tt; at fast_hot the trim took GT 6 where it took 7, and gt_i_phase read 1.124 deg against 1, RMS phase 1.31 deg |
| 2 | references and the GT legs' bias Mpt 5 % more (132.7 and 15.8 um), so the GT step stays | not run | 28.99 mA at tt; at fast_hot GT 6 again (step 3.20 %), gt_i_phase 1.183 deg, RMS phase 1.36 deg |
| 3 | summing shunt Rq 8.4 kohm of rppd (1 um by 32 um), up from 4.2 kohm | 209.15 mV | RMS phase 1.250 deg at tt (1.169 before), 1.675 at slow_cold (1.635), 0.837 at fast_hot (0.816); GT codes and residuals unchanged |

At fast_hot the filter's own ratio lay 0.495 of a GT step from code 7, so any change of the VGA
currents, which load the filter's outputs, moved the trim to code 6, and the final GT step turned the
I phase by more than a degree (design review F18). Attempts 1 and 2 therefore failed a row that the
circuit meets. Attempt 3 leaves the currents alone and is the one taken.

## Fix

The summing shunt is 8.4 kohm. The coil's own loss (about 430 ohm across the node at Q = 10) then
sets the tank's Q with less in parallel, and the output at the failing point rises by 5 % at no
current. The trim measures I and Q through the same node, and it chose the same codes.

Each VGA's output admittance moves a little with its code, and the summing node's larger impedance
turns more of that into phase. The per-state errors at tt grew by about 7 % (24.125 GHz), and the
RMS phase by 2.4 and 2.6 % at slow_cold and fast_hot. On the slow die at 85 C and 2.375 V the RMS
phase reads 1.842 deg at worst over its eight samples (sample 8), 1.83 before (rotate at that
point, `signoff sim`, `--samples 8`).

| Summing shunt, typical die at 85 C and 2.375 V, state 8, 24.0 GHz | 1 ps | 0.5 ps |
|---|---|---|
| 4.2 kohm (commit 5f84229) | 199.05 mV | 198.1 mV |
| 8.4 kohm | 209.15 mV | 208.2 mV |
| none | 216.0 mV | |

The 1 ps figures of the two shunts are the swing bench, the rest plain ngspice on its deck. No shunt
at all would leave the node with only the coil's loss to set its Q.

The clean-clone CI of commit 4c5af42 (swing at 1 ps) read 209.1 mV at this point, 278.8 mV at tt,
227.9 at slow_cold and 231.0 at fast_hot, and 132.4 mV on the slow die at 85 C and 2.375 V, where the
run of commit 5f84229 (2 ps, 4.2 kohm) read 125.2. The RMS phase over the 60 samples of the three
corners was 1.83 deg at worst (slow_cold, sample 19), against 1.79 in that run, and the listed
trim_after 2.31 deg, against 2.27.

The input stage's followers fall to 0.177 of their mean current at this point, with either shunt,
against the project's 0.2 at the three corners. That floor is in `signoff/pending`.
