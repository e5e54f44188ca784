# GT legs in triode at the hot end

## What failed

With the DAC references raised for the amplitude at the hot end (design note on the output
amplitude at the hot end), the RMS phase on the slow die at 85 C and 2.375 V rose from 1.91 to
2.21 degrees on the nominal die and to 2.41 on sample 5 (`signoff sim signoff/picvex.toml rotate
--corner slow_cold --at temp=85 --at vdd=2.375 --samples 8`). A fit of the 32 output phasors as
a·I + b·Q + leak gave |b/a| = 0.927, so Q stood 7 % under I after a 27 C trim.

## Cause

The I reference is the VGA master's copy less the GT legs, and the Q reference the same copy less
a replica of the legs at code 8. Each leg's switch was 1 um by 0.13 um, whatever the leg's weight.
The eight-unit switch carried 68 uA and dropped 0.16 V, which left its leg (1.45 um by 4 um, about
0.25 V of saturation voltage) in triode with 0.27 V across it. A leg in triode carries less than its
share, and less again when hot: the bias cell alone (operating point, ss and wcs, GT 7) gave an
I-to-Q reference ratio of 0.979 at 27 C and 1.006 at 85 C, and 0.976 and 0.998 at tt. The circuit
before the amplitude repair showed the same drift of 2.2 to 2.8 %, and the larger references made
it 3.1 %.

## Fix

Each switch is 1 um wide for each unit of its leg (1, 2, 4 and 8 um), on the I legs and on the Q
replica, so a switch drops about 20 mV and every leg stays saturated. The same bias-cell run gives
0.964 at -20, 27 and 85 C on the slow die and at tt, within 0.1 %. The step per code became 3.1 %
at the output (rotate, tt), from 2.8 %.

| Run (`signoff sim`, slow die, 85 C, 2.375 V, rotate) | Nominal die | Samples 1 to 8 |
|---|---|---|
| before the amplitude repair | 1.91 deg | not run |
| amplitude repair with references 1.17 times, legs as they were | 2.21 deg | 1.74 to 2.41 |
| the same with the legs resized, DAC references filtered, LPB from the VGA master | 1.78 deg | 1.72 to 2.03 (sample 6) |

What is left is the filter's own drift from the 27 C trim (design note on the filter), and sample
6 stays 1.5 % over the row.
