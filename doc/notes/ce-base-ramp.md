# CE base level behind a fast VCC ramp

## What failed

The input stage's base level VBCE hangs 0.4 V below VCC from a resistor and a sink. With the first
network (4 kohm and 100 uA) a 20 ns VCC ramp, with IREF rising with VCC, left VBCE 0.92 to 1.0 V
behind VCC at the end of the ramp, and the CE pair saw up to 1.73 V from collector to emitter at
slow_cold and 1.50 V at fast_hot, against the 1.5 V limit.

## Cause

VBCE must charge the two input coupling capacitors (about 1 pF each, returned to ground through the
LO source) as VCC rises. The 0.95 pF from VBCE to VCC takes only a third of the ramp across that
divider, and the rest comes through 4 kohm, a time constant of about 10 ns against a 20 ns ramp.

## Fix

The resistor is now 1 kohm (rppd, 2 um by 7.6 um) and its sink 400 uA (sg13_hv_nmos, 10 um), so the
level is the same and the recharge is four times faster. In the same ramp VBCE lags by at most
0.59 V and the CE pair sees 1.32 V at slow_cold and 1.12 V at fast_hot. The cost is 0.3 mA.

These figures are from a transient of the bias and input stage alone (plain ngspice on the schematic
netlists, the corner's models, VCC, VDDD and IREF ramped together over 20 ns from zero, 80 ns run,
`uic`). The headroom bench carries the same ramp on the whole macro.
