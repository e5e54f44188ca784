# Transient phase differs from AC phase by more than the budget

## What was seen

The first walk gave each word 1 ns and fitted its phase over the last 8 LO periods. At slow_cold
one word read 27 degrees off its AC phase. Fitting short windows through each word at tt showed the
old word's phase for the first 0.3 ns, a swing of up to 25 degrees, and a settled phase after about
0.7 ns. At slow_cold the same took more than 1 ns.

## Cause

The decoder's standard cells drive the DAC switch gates directly, so a word takes effect about
0.3 ns after its edge at tt and later at slow_cold. The current then moves between slice and dummy
tails at different voltages, and every slice settles with it.

## Fix

Each word now lasts 1.6 ns, which settles at every corner (step error at most 3.85 degrees). The
transient phase still differs from the AC phase by 2.26 degrees at tt and 3.91 at fast_hot once the
mean offset is removed (walk, signoff run), against a plan budget of 1 degree with no locked row.
The lower pairs run well into limiting, so AC analysis at each state's bias point is not the whole
story. Buffering the decoder outputs and steering between tails at one voltage are the next steps.

## With the unit-cell VGAs and the drawn core

In the clean-clone sign-off run with the extracted filter and VGAs (walk at 1 ps, trap, 1.6 ns a
word), the walk's words lie far from their AC phases at tt and slow_cold and close to them at
fast_hot:

| Corner | RMS phase (deg) | Largest step error (deg) | Transient against AC (deg) | Smallest follower current |
|---|---|---|---|---|
| tt | 4.73 | 20.96 | 18.13 | 0.202 |
| slow_cold | 9.98 | 33.81 | 28.45 | 0.211 |
| fast_hot | 1.02 | 1.78 | 0.84 | 0.223 |

The same circuit meets the rotation rows at every corner by AC at each state's bias point (1.73
degrees at worst over 63 runs), and the smallest word still reaches 249 mV at tt, so the words are
not yet settled at the end of their 1.6 ns rather than wrong. The error grows towards the slow and
cold corner, as the first cut's settling did. The cause is not found yet: the candidates are the
unit tails of newly switched units (their bleeds carry 0.4 uA) and the decoder's drive of 30 steering
gates. function_tt and function stand in the pending list until the walk's per-word settling is
measured.

## Cause found

The two words that carried the error were the only ones where the I DAC turns its MSB on, and that
line was driven by a NOR gate with two PMOS in series (design note on the slow DAC line). With a
buffer on every DAC line and 1.2 ns a word, the walk read (walk, `signoff sim`, one corner at a
time):

| Corner | RMS phase (deg) | Largest step error (deg) | Transient against AC (deg) | Smallest follower current |
|---|---|---|---|---|
| tt | 1.23 | 1.50 | 0.61 | 0.202 |
| slow_cold | 1.50 | 5.90 | 4.75 | 0.211 |
| fast_hot | 0.96 | 1.42 | 0.53 | 0.223 |

At slow_cold 1.2 ns is not enough, and at 1.4 ns the same corner read 1.35 degrees RMS, a largest
step error of 1.63 degrees and every word within 0.89 degrees of its AC phase (by hand through the
bench's own script). The walk now gives each word 1.4 ns.
