# ppf: I/Q amplitude drift over temperature

## What failed

The macro is trimmed at 27 C and nominal supply, and the GT and ST codes are then held from -20 to 85 C. In full-macro simulation at fast_hot after a 27 C trim, the I/Q amplitudes were about 14 % apart and the RMS phase error was 2.4 to 2.9 degrees, above the 2.0 degree limit. With the filter bench (benches/ppf.sp) at ST = 4, the I/Q ratio moved by 8.4 % from 27 C to 85 C at fast_hot and by 5.7 % from 27 C to -20 C at slow_cold.

## Cause

The filter worked as one RC stage. Stage 1 (50 ohm, 132 fF) had its pole at 24 GHz, and stage 2 had a time constant too short to reject the negative sequence. The I/Q ratio of a single stage is 1/(omega R C), so it follows the rsil resistance, which rises about 18 % from 27 C to 85 C (3100 ppm/K).

A true two-stage filter with staggered poles was tried next. It makes the imbalance second order in RC only near the centre of the stagger. At the process corners the RC product at 27 C is already 0.77 (bcs) or 1.25 (wcs) of nominal, so the temperature drift falls on the slope of the response. Without the trim bank, 21 and 27.7 GHz poles with 100 ohm rsil arms still drifted by 2.7 % at fast_hot and 2.1 % at slow_cold.

## Fix

- Every filter arm is an rsil and an rhigh in series. The rhigh takes 57.4 % of the arm, so its -2300 ppm/K cancels the +3100 ppm/K of the rsil. The rhigh parts are at the 0.96 um minimum length, which makes them 53 um (stage 1) and 32 um (stage 2) wide.
- Stage 1 has 48 ohm arms with 166 fF (pole at 20 GHz). Stage 2 has 81 ohm arms with its pole at 50 GHz, so the trim still works on the steep part of the arctangent. The Q capacitor of stage 2 is only 3.9 fF, because four on units and three off units supply the rest at code 4.
- The trim unit is 21.5 fF on each side of a 4.5 um switch. The always-off dummy bank of seven units on the I side was kept, so I and Q see the same junction load.

Note that the absolute I/Q ratio at ST = 4 now spreads from 1.00 to 1.15 over the corners, because rhigh varies by 25 % with process. GT covers this at the 27 C trim.

## Results

Bench benches/ppf.sp, 24.125 GHz, ST = 4 unless stated. Drift is taken between 27 C and the corner's own temperature at the same process corner.

| Corner | Ratio drift | Skew drift | Reach below / above code 4 | Step min / max | Worst Q amplitude step | I/Q at code 4 | Loss |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 19.5 / 8.53 deg | 2.47 / 6.11 deg | 1.83 % | 1.030 | 6.22 dB |
| slow_cold | 0.22 % | 0.15 deg | 19.1 / 7.86 deg | 2.25 / 6.16 deg | 4.24 % | 1.004 | 6.69 dB |
| fast_hot | 0.14 % | 0.09 deg | 18.9 / 8.84 deg | 2.59 / 5.71 deg | 0.52 % | 1.148 | 5.45 dB |

The steps are still uneven, largest at the low codes. The Q amplitude falls as the code rises, by up to 4.2 % a step at slow_cold, so GT has to be set again after ST. With this filter the whole macro, trimmed at 27 C, gives 1.08 and 1.22 degrees RMS at slow_cold and fast_hot without mismatch (rotate, signoff run), against 1.71 and 2.43 before.
