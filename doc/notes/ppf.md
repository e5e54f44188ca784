# ppf: skew trim sizing

## What failed

The first sizing put the trim bank across the Q capacitors of a 21 GHz second stage (R 100 ohm, C about 76 fF) and sized the unit from the unloaded estimate of about 8 % of the stage capacitance per code. In simulation (tt, bench benches/ppf.sp) the reach above code 4 stayed near 5 degrees for every unit size tried, the Q amplitude moved by 1.5 to 2.5 % a code and the I/Q ratio at code 4 was 1.05 to 1.2.

## Cause

Every trim unit also loads both of its ends to ground through the drain and source junctions of its switch. With seven units this is 20 to 30 fF on QP/QN and on the stage 1 outputs, which raises the loaded time constant of the Q branch well above 1/omega. The phase then moves along the flat part of the arctangent, so the steps above code 4 shrink. The on-resistance of the switches adds an in-phase current to Q, which the centring of code 4 turns into a Q amplitude deficit.

## Fix

- The second stage was moved to a short time constant (C2 of 20 fF on I, 7 fF plus four trim units on Q), so code 4 sits on the steep part of the arctangent.
- A copy of the trim bank, always off, is placed across C2IP and C2IN. It gives the I outputs the same junction load as Q.
- The I branch of stage 2 uses 130 ohm and the Q branch 100 ohm. The higher I resistance offsets the Q amplitude lost in the on switches, so the I/Q ratio at code 4 is 1.02 at tt.
- Stage 1 is 50 ohm and 132 fF (pole at 24 GHz), so it drives stage 2 stiffly. Insertion loss dropped from about 8 dB to 5.5 dB.
- The common-mode resistors on qcm were reduced from 20 kohm to 6 kohm. With 20 kohm the fast_hot operating point started from a singular matrix at qcm and needed gmin stepping.

## Results after the fix

| Corner | Reach below code 4 | Reach above code 4 | Step min / max | Worst Q amplitude step | I/Q at code 4 | Loss |
|---|---|---|---|---|---|---|
| tt | 17.3 deg | 7.77 deg | 2.26 / 5.28 deg | 1.09 % | 1.021 | 5.49 dB |
| slow_cold | 17.2 deg | 7.72 deg | 2.24 / 5.27 deg | 2.01 % | 1.020 | 5.49 dB |
| fast_hot | 16.8 deg | 7.75 deg | 2.26 / 5.07 deg | 0.81 % | 1.050 | 5.43 dB |

The steps are not uniform. They are largest at the low codes, where the Q time constant is smallest. The Q amplitude step stays below 1 % at every step at fast_hot and above code 4 at tt. It exceeds 1 % below code 4 at tt (up to 1.09 %) and on most steps at slow_cold (up to 2.01 %). Code 4 sits 0.45 degrees off quadrature at slow_cold.
