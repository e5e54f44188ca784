# Transient phase differs from AC phase by more than the budget

## What was seen

The walk at tt (one transient through all 32 words with the decoder acting, 1 ns a word, each phase
fitted over the last 8 LO periods of its word) differs from the AC phase of the same word by up to
1.82 degrees once the mean offset is removed. The plan budgets 1 degree for this.

## Cause

The lower pairs run at about 80 mV peak differential, well into limiting, and the summing node
swings about 500 mV. AC analysis linearises every stage at its bias point, so any difference between
the slices' large-signal phase and their small-signal phase shows here. The walk's RMS phase error
after trim is 1.53 degrees against 1.23 from AC.

## Fix

None yet. There is no locked row on this figure, and it is printed by every walk run as tran_ac_deg.
