# GT legs in triode at the hot end

## What failed

The I reference is the PMOS master's copy less the GT legs, and the Q reference the same copy less
a replica of the legs at code 8. In the bias cell alone (operating point, GT 7, IREF 50 uA) the
I-to-Q reference ratio moves with temperature after it has been set at 27 C:

| Process and passives | -20 C, 2.375 V | 27 C, 2.5 V | 85 C, 2.375 V |
|---|---|---|---|
| ss, wcs | 0.993 | 0.979 | 1.006 |
| tt | 0.983 | 0.976 | 0.998 |

A GT code set at 27 C therefore leaves I about 2.5 % high against Q at 85 C, on top of the filter's
own drift, which is part of the RMS phase on the slow die at the hot end (row rms_phase_slow_hot).

## Cause

Each leg's switch is 1 um by 0.13 um, whatever the leg's weight. The eight-unit switch carries
68 uA and drops 0.16 V, which leaves its leg (1.45 um by 4 um, about 0.25 V of saturation voltage)
in triode with 0.27 V across it at 27 C and 0.22 V at 85 C. A leg in triode carries less than its
share, and less again when hot.

## Fix, not yet in the circuit

Switches 1 um wide for each unit of their leg (1, 2, 4 and 8 um), on the I legs and on the Q
replica, drop about 20 mV and keep every leg saturated: the same bias-cell run then gives a ratio
within 0.1 % from -20 to 85 C. The step per code at the output becomes 3.1 % (rotate, tt). The
resize went into attempt 4 of the amplitude repair (design note on the output amplitude at the hot
end), whose slow-die run at 85 C read 1.78 degrees on the nominal die, where attempt 3, with the legs
as drawn, read 2.21 (attempt 4 also filtered the references and moved the lower-pair level). It has not been run through a sign-off on its own, so it stands in
`signoff/pending` (gt-legs).
