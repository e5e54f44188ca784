# Trim order and the GT step's I phase

The production trim (`tcl/trim.tcl`) runs at 27 C and 2.5 V in the order that the specification gives:

1. GT = 8 and ST = 4, then the I-only (state 0) and Q-only (state 8) phasors by AC at 24.125 GHz.
2. ST steps one code at a time from 4 towards 90 degrees, still at GT = 8, and the skew is measured
   at each code reached. The search stops once the skew has passed 90 degrees or the code has
   reached 0 or 7, and the measured code nearest 90 degrees is kept (on a tie, the one nearer 4).
   A higher code lowers the skew in this filter, so that way is tried first, and a first step that
   moves the skew away from 90 degrees turns the search round.
3. The measurement at the kept ST, still at GT = 8, gives the I/Q ratio. The I-only phasor is then
   measured once more at the end code on the side that the correction needs (GT = 0 when I is
   high, 15 when it is low), which gives the circuit's own GT step, and GT is predicted from the
   ratio and that step. A last measurement at the predicted code gives the figures that the trim
   prints. Where it leaves more than half a step, the next code towards balance is measured and kept
   if it is nearer, at most twice.
4. Both codes are held over supply and temperature and printed. A code at the end of its range is
   reported as a warning line in the log.

Until the drawn core, step 2 measured all eight ST codes, 20 AC operating points a trim. The search
takes 6 on the typical die (ST = 4, then 3, which passes 90 degrees) and keeps the same code as the
full sweep whenever every skew unit lowers the skew, which a positive capacitance does whatever its
mismatch. An AC at a fixed operating point repeats to the last digit, so the search's measurement
stands in for a second one at the kept code (rotate, tt, signoff sim: the GT sweep read 1.01762 and
1.03585 for GT 7 and 8 from fresh runs and from the trim's own phasors).

The first cut predicted GT from the first measurement and applied it before the skew search. That
order is gone, and a test case on the fake rotator (1 degree of I phase per GT code) keeps a
different ST code under each order, so a return to it fails `make test`.

## The GT step from the circuit

Until this change the prediction used a constant of 2.6 % a code, the planned DAC step. The drawn
circuit gives about 2.1 % (GT 0 / GT 8 = 0.830, 0.826 and 0.834 at tt, slow_cold and fast_hot), so
every nominal trim stopped one code short and left I 1.7 to 1.8 % high. The trim now reads the step
at the end code, which costs one more AC operating point. The rotate bench prints the step, the
code it was read at and the ratio left after the trim in units of that step (`gt_step_pct`,
`gt_probe_code`, `ratio_residual_steps`), and the project row trim_ratio_residual holds the last to
half a step at every corner.

| Figure | Constant 2.6 % | Step from the circuit |
|---|---|---|
| trimmed GT, ST | 7, 3 | 6, 3 |
| measured GT step | | 2.127 % a code (read at GT 0) |
| I/Q ratio after the trim | 1.018 | 0.996 (0.18 of a step) |
| I phase moved by the final GT step | 0.35 deg | 0.80 deg |
| RMS phase after trim | 1.18 deg | 1.23 deg |

Both from rotate at tt on the nominal die (`signoff sim`, extracted filter and VGAs); the first
column is the last clean-clone sign-off run before the change. The GT step's I phase grows with the
longer step, as the next section explains.

The trim tests run the procedure on a fake rotator whose DAC gives 2.05 % a code, where it ends
within half a step of balance whenever the code is not at an end of its range, and on one whose DAC
bows by 0.1 % a code squared, where the prediction from the end code misses by 0.87 of a step and the
next code is kept.

## What the GT step costs

A GT step scales the I slices' current and turns the I phase, so the skew found in step 2 moves when
GT is set in step 3. Every trim prints this as `gt_i_shift_deg` (the I phase after the final GT
against the I phase at GT = 8, both measured). The rotate bench adds a GT sweep at state 0 after the
trim (codes 0, 8, 15 and the trimmed one) and prints the same shift and GT's reach:

| Figure | Row | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| trimmed codes GT, ST | | 7, 4 | 8, 4 | 3, 4 |
| I phase moved by the final GT step | at most 1 deg | 0.24 deg | 0 | 1.27 deg |
| mismatch with I low that GT = 15 still balances | at least 15 % | 13.7 % | 10.8 % | 23.2 % |
| mismatch with I high that GT = 0 still balances | at least 15 % | 16.6 % | 20.4 % | 3.8 % |
| RMS phase after trim | at most 2.0 deg | 1.12 deg | 1.08 deg | 1.38 deg |

All from rotate without mismatch samples (`signoff sim`, tt alone, then slow_cold and fast_hot).

The reach is taken from the measured ratios: 1/r(0) − 1 for I high and 1 − 1/r(15) for I low, where
r is |I|/|Q| at state 0 and 8 on the die as it stands. At tt r(0), r(8) and r(15) are 0.857, 1.022
and 1.159, so GT moves the ratio by −16.1 % and +13.3 % where 2.6 % a code gives −20.8 % and
+18.2 %. The I phase moves from 80.5 to 84.9 degrees over the whole GT range. At fast_hot the
filter leaves I 14.7 % above Q at GT = 8 (r(8) = 1.147), so GT = 0 only reaches 0.964 and a die
with I a further 3.8 % high can't be balanced. The fast_hot RMS phase rose from 1.22 degrees with
the first cut's order to 1.38 degrees, because the final GT step (8 to 3) now turns I after the skew
is set.

In the trim bench the four injected cases need GT steps of 5 to 6 codes and turn I by 1.0 to 1.5
degrees, which leaves up to 2.5 degrees of skew after trim (plus_minus) and raises the worst RMS
phase after trim from 1.33 to 1.60 degrees (trim bench, tt, signoff sim).

Both rows that fail stand for the circuit: the GT legs' step above code 8 and the I phase's
dependence on the slice current belong to the VGA and bias cells.
