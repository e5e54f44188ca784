# GT legs in triode at the hot end

## What failed

RMS phase on the slow die at the hot end (row rms_phase_slow_hot: ss MOS with wcs passives and HBT,
85 C, 2.375 V, codes trimmed at 27 C and 2.5 V and held) read 2.07 degrees on mismatch sample 5 of
8 against the specification's 2.0, and 1.91 on the nominal die (rotate, `signoff sim signoff/picvex.toml rotate
--corner slow_cold --at temp=85 --at vdd=2.375 --samples 8`, on commit aaf1634). A least-squares fit
of the 32 phasors as a·I + b·Q + leak gave |b/a| of 0.92 to 0.95 there, against about 1 at the trim.
With the ratio and the skew set ideally at 85 C the same phasors gave 0.61 to 0.70 degrees, so the
trim's resolution was not the limit: the I/Q ratio moved with temperature after the 27 C trim.

## Cause

Two parts move the ratio. The filter's own, about 3.3 % at this point, is the listed miss
ppf_ratio_drift (design note on the filter). The other is in the bias cell. The I reference is the
PMOS master's copy less the GT legs, and the Q reference the same copy less a replica of the legs
at code 8. Each leg's switch was 1 um by 0.13 um, whatever the leg's weight. The eight-unit switch
carried 68 uA and dropped 0.16 V, which left its leg (1.45 um by 4 um, about 0.25 V of saturation
voltage) in triode with 0.27 V across it at 27 C and 0.22 V at 85 C. A leg in triode carries less
than its share, and less again when hot. In the bias cell alone (operating point, GT 7, IREF 50 uA)
the I-to-Q reference ratio was:

| Process and passives | -20 C, 2.375 V | 27 C, 2.5 V | 85 C, 2.375 V |
|---|---|---|---|
| ss, wcs | 0.993 | 0.979 | 1.006 |
| tt | 0.983 | 0.976 | 0.998 |

A GT code set at 27 C therefore left I about 2.5 % high against Q at 85 C, on top of the filter's
drift, in the same direction.

## Fix

Each switch is now 1 um wide for each unit of its leg (1, 2, 4 and 8 um), on the I legs and on the
Q replica, so it drops about 20 mV and every leg stays saturated. The same bias-cell run gives a
ratio within 0.1 % from -20 to 85 C. The step per code at the output rose from 3.07 to 3.30 % at tt
(the trim's own reading), so GT reaches further each way. The GT code is static in use, so the
wider switches' gate capacitance (about 10 fF on the widest) costs nothing.

## Runs

The clean-clone CI of commit 5f84229, the circuit with the resized switches (the nominal die at the
slow hot point from `signoff sim`, since that row runs the eight samples alone, and the crossings
from `make crossed`), against the switches as they were in the clean-clone CI of commit 974f6fc
(rms_phase_slow_hot: the `signoff sim` run above, on the circuit of commit aaf1634, whose
clean-clone CI read the same 2.07 degrees):

| Row | Corner | Before | After |
|---|---|---|---|
| rms_phase_slow_hot | ss, wcs, 85 C, 2.375 V, nominal and 8 samples | 2.07 deg (sample 5), 1.91 nominal | 1.83 deg (sample 8), 1.53 nominal |
| rms_phase | tt, 20 samples | 1.17 nominal | 1.50 (sample 12), 1.17 nominal |
| rms_phase | slow_cold, 20 samples | 1.81 (sample 19), 1.56 nominal | 1.79 (sample 19), 1.64 nominal |
| rms_phase | fast_hot, 20 samples | 1.10 nominal | 1.43 (sample 7), 0.82 nominal |
| gt_i_phase | fast_hot | 0.996 deg (GT 8 to 6) | 0.596 (GT 8 to 7) |
| gt_i_phase | slow_cold | 0.43 | 0.74 |
| trim_ratio_residual | fast_hot | 0.27 steps at worst (tt) | 0.495 steps |
| gt_i_phase, outside the sign-off | x1 and x6 (ss, bcs; GT 8 to 6) | 1.027 deg (make crossed, commit 3bef969) | 1.319 (make crossed) |
| rms_phase, outside the sign-off | x4, nominal die | 1.91 deg (make crossed, commit 3bef969) | 1.54 (make crossed) |
| gt_reach_low | tt | 17.6 % | 17.7 % |
| trim_after | tt, plus_minus case | 2.26 deg | 2.27 |
| supply_samples | tt, 20 samples | 30.11 mA (sample 8) | 30.09 (sample 8) |
| amplitude_slow_hot | ss, wcs, 85 C, 2.375 V | 126.7 mV (clean-clone CI of commit aaf1634) | 125.2 |
| supply_current | tt | 28.64 mA | 28.62 |

The mismatch samples are the same dies before and after: no device was added or removed, so each
keeps its draw, scaled by its own area for the resized switches, and sample 19 at slow_cold and
sample 8 at tt stay the worst. The trim's residual at fast_hot is close to its half step, as the trim's rule allows: it
takes the code nearest the ratio it measured with the step that the circuit showed.

The cost is the I phase of the GT step where the trim needs two codes: each code now changes the I
current by 3.3 to 3.4 % instead of 3.0 to 3.1 %, and the VGA's phase follows its unit current
(design review F18), so the ss die with bcs passives moves I by 1.319 degrees over its two codes,
against 1.027 before. That crossing was already listed (crossed-gt-phase), and the quad-current
hold of F18 is what mends it.
