# GT reference and step

## What failed

GT reached only 11.8 % (slow_cold) and 13.4 % (fast_hot) with I high, against the project's 15 %.
The I reference equalled Q at GT = 8, but the drawn filter left I 4 to 8 % above Q at ST = 4 and
27 C, so GT = 0 had that much less room. The legs were 6.5 uA a code, 2.6 % of the 250 uA
reference, and the circuit turned that into about 2.1 % of output a code (GT 0 / GT 8 = 0.83 and
GT 15 / GT 8 = 1.14), because the DAC units follow their reference less than linearly.

## Fix

Two things changed in the bias cell:

- The legs are 9.4 uA a code, 4 % of the reference. Each leg unit is 1.45 × 4 um, so it runs at the
  current density of the first 6.5 uA design, and Mpt feeds the leg diode 37.5 uA. The circuit now
  gives about 3 % of output a code, more below GT = 8 than above it.
- The Q reference copy Mpq carries 316 uA, so that its diode keeps 250 uA beside its replica of the
  legs at code 8. The I reference copy Mpi is sized on the filter's own ratio at ST = 4.

With the first drawn skew bank the filter's ratio at ST = 4 and 27 C was 1.045 at tt, about 1.08 for
ss with wcs passives and 1.06 for ff with bcs passives, so Mpi was first set to 300 uA, which puts
the I diode 6 % under Q at GT = 8. The resized bank (design note on the filter) brought the ratio to
1.00 to 1.05, and Mpi went back to Mpq's 316 uA. GT then reaches further down than up, which suits
the corners, since none of them leaves I more than 1 % below Q.

## Results

`signoff sim signoff/picvex.toml rotate --corner CORNER --samples 0` (nominal die, trim at 27 C and
2.5 V, GT sweep at state 0 and the trimmed ST):

| Run | Corner | I/Q at GT 8 | GT 0 / GT 8 | GT 15 / GT 8 | Reach, I low (%) | Reach, I high (%) | Trim GT, ST | gt_i_phase (deg) |
|---|---|---|---|---|---|---|---|---|
| Before | tt | 1.036 | 0.824 | 1.146 | 15.75 | 17.11 | 7, 3 | 0.38 |
| First bank, Mpi 300 uA | tt | 0.991 | 0.735 | 1.220 | 17.25 | 37.29 | 8, 4 | 0 |
| First bank, Mpi 300 uA | slow_cold | 1.025 | 0.730 | 1.222 | 20.17 | 33.61 | 7, 4 | 0.47 |
| First bank, Mpi 300 uA | fast_hot | 1.004 | 0.743 | 1.220 | 18.43 | 33.98 | 8, 4 | 0 |
| Resized bank, Mpi 316 uA | tt | 1.008 | 0.755 | 1.203 | 17.54 | 31.49 | 8, 4 | 0 |
| Resized bank, Mpi 316 uA | slow_cold | 1.019 | 0.751 | 1.204 | 18.49 | 30.69 | 7, 4 | 0.43 |
| Resized bank, Mpi 316 uA | fast_hot | 1.051 | 0.760 | 1.205 | 20.99 | 25.20 | 6, 4 | 0.999 |

"Before" is the circuit with the reference mirror of the bias-matching note and the old legs. The
I-low reach is the narrow side. GT = 14 was not swept. From the shape of the sweep it gives about
1.175 of GT 8, which at tt reaches 15.6 %, so the code to spare is thin there.

These runs were made while the trim still predicted its GT code with 2.6 % a code, so a move of n
codes fell short by about n × 0.4 %. The nominal dies move at most two codes and end at I/Q 1.008, 1.000 and 0.997 at tt,
slow_cold and fast_hot. Over the 20 slow_cold seeds (`rotate --corner slow_cold --samples 20`) the
trim moved GT by up to four codes, and seeds 6 and 7 (GT 5 and 4) ended 2.0 and 2.3 % under Q, so
the trim must take the step from the circuit. The same seeds turned I by 2.01 and 2.75 degrees, and
gt_i_phase reads 0 to 2.75 degrees over the seeds (the row itself is judged on the nominal die).

The trim now reads the step at GT = 0 or 15 (design note on the trim order). In the clean-clone run
of commit 974f6fc it measured 3.07, 3.11 and 3.00 % a code on the nominal dies at tt, slow_cold and
fast_hot, trimmed them to GT 8, 7 and 6, and left at most 0.27 of a step (trim_ratio_residual). The
GT sweep there reads 17.6 / 31.4 %, 18.7 / 30.4 % and 20.9 / 25.3 % (I low / I high) at the three
corners, with gt_i_phase at 0, 0.43 and 0.996 degrees.
