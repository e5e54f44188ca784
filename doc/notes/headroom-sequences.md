# Headroom over the supply sequences

The headroom bench trims at 27 C and 2.5 V, then runs the macro at the row's supply and temperature
points with the trimmed codes. Its LO run holds twelve words for 0.7 ns each (0, 4, ..., 28, then 4,
20, 0, 16), so it contains a 4 to 20 change that flips both signs with both VGAs on and a 0 to 16
change that flips the I sign at full current. Four supply sequences follow with the LO off, each
2 us long:

| Sequence | VCC (and the mixer's own supply) | IREF | VDDD |
|---|---|---|---|
| slow_iref_after | 1 us ramp | steps up at 1.2 us | present from the start |
| fast_iref_after | 20 ns ramp | steps up at 1.2 us | present from the start |
| slow_iref_with | 1 us ramp | ramps with VCC | present from the start |
| fast_vddd_after | 20 ns ramp | ramps with VCC | steps up at 1.2 us |

## Results

Largest HBT Vce in volts, headroom bench at every corner and point (`signoff sim`, schematic):

| Corner, point | LO run | slow_iref_after | fast_iref_after | slow_iref_with | fast_vddd_after |
|---|---|---|---|---|---|
| tt, −20 C, 2.375 V | 1.372 | 1.314 | 1.507 | 1.310 | 1.659 |
| tt, −20 C, 2.625 V | 1.390 | 1.338 | 1.590 | 1.328 | 1.756 |
| tt, 85 C, 2.375 V | 1.213 | 1.243 | 1.368 | 1.112 | 1.499 |
| tt, 85 C, 2.625 V | 1.443 | 1.419 | 1.453 | 1.266 | 1.596 |
| slow_cold, −20 C, 2.375 V | 1.398 | 1.347 | 1.603 | 1.360 | 1.734 |
| slow_cold, −20 C, 2.625 V | 1.417 | 1.372 | 1.696 | 1.386 | 1.839 |
| slow_cold, 85 C, 2.375 V | 1.253 | 1.241 | 1.467 | 1.183 | 1.581 |
| slow_cold, 85 C, 2.625 V | 1.483 | 1.419 | 1.562 | 1.315 | 1.686 |
| fast_hot, −20 C, 2.375 V | 1.341 | 1.279 | 1.402 | 1.240 | 1.577 |
| fast_hot, −20 C, 2.625 V | 1.359 | 1.329 | 1.475 | 1.253 | 1.664 |
| fast_hot, 85 C, 2.375 V | 1.225 | 1.244 | 1.261 | 1.085 | 1.411 |
| fast_hot, 85 C, 2.625 V | 1.454 | 1.420 | 1.424 | 1.273 | 1.529 |

The LO run and the 1 us sequences stay under 1.5 V everywhere (largest 1.483 V, slow_cold, 85 C,
2.625 V). Both 20 ns sequences fail. In every failing case but one the worst device is the input
stage's CE pair (`xinbuf.XQ1` and `XQ2`) at the end of the VCC ramp, 20 ns: its base network lags
VCC, as the first cut's notes found, and with IREF arriving with VCC the pair already carries
current. The exception is fast_hot, 85 C, 2.625 V, where `xvgai.XQla8` reaches 1.529 V at 1.2046 us,
when VDDD arrives after VCC and the DAC switches turn on. These cases stay in the bench and stand for
the circuit.

Three fast_vddd_after runs (fast_hot and slow_cold at −20 C and 2.625 V, tt at −20 C and 2.375 V) stopped at
a step too small at the VDDD edge with steps up to 5 ns, and the bench ran them again at 0.5 ns, as
its log notes. A point that needs the second run costs about 140 CPU seconds instead of 100.

## Thin-oxide gate overshoot

The largest voltage on any thin-oxide device, VDDD-driven terminals included, appears at fast_hot
on the Q VGA's logic-driven devices, and it is an edge overshoot every time:

| Point | Device | Peak | After the word's pin edge | Above VDDD + 10 mV |
|---|---|---|---|---|
| fast_hot, 85 C, 2.625 V (VDDD 1.32 V) | steering switch gate `xvgaq.XMs2` | 1.368 V | 209 ps | 32 ps |
| fast_hot, 85 C, 2.375 V | `xvgaq.XMs2` | 1.368 V | 210 ps | 33 ps |
| fast_hot, −20 C, 2.625 V | sign inverter `xvgaq.XMip` | 1.381 V | 104 ps | 58 ps |
| fast_hot, −20 C, 2.375 V | `xvgaq.XMip` | 1.381 V | 105 ps | 59 ps |

At tt and slow_cold the peak stays under 1.27 V and above VDDD + 10 mV for 45 to 98 ps. The word's
pin edge is the PWL edge at the macro's P pins, so the time includes the decoder's delay. The bench
prints this as lv_peak_v, lv_peak_after_edge_ps and lv_over_vddd_ps.

## Lower pairs behind the keeper

With the drawn VGAs the last failing case was the Q VGA's lower pairs at the end of the 20 ns VCC
ramp with IREF still absent: 1.503 V at slow_cold, −20 C and 2.625 V (c 1.858 V, b 1.108 V, e
0.355 V). While IREF is absent the keeper alone lifts LPB, through a 9.6 kohm resistor into the
level's 4 kohm and diode, and every lower-pair base hangs from LPB through 5 kohm and its 1.35 pF
coupling capacitor. The bases were still 0.1 to 0.2 V short when VCC reached the top.

The keeper's resistor is now 4.8 kohm (rppd, 1 um by 18.3 um). In the same sequence the largest
Vce fell to 1.326 V, and the largest of the whole point to 1.383 V, in the 20 ns ramp with VDDD
late (headroom, slow_cold, −20 C, 2.625 V, by hand through the bench's own script; a quarter of the
resistance gave 1.383 V as well). The keeper is off whenever IREF is present, so the resistor
carries no current in operation.

## VDDD arriving late, with buffered DAC lines

Once every DAC line had its own buffer (design note on the slow DAC line), the sequence with VDDD
arriving 1.2 us after VCC failed at fast_hot, 85 C and 2.625 V: 1.502 V on the I VGA's lower pairs
4.5 ns into the VDDD edge (c 2.058 V, b 1.206 V, e 0.556 V). Until VDDD is up, the sign drive
steers no current, so both quad bases sit at VCC and the lower pairs' collectors near 2.06 V. The
buffers turn the unit currents on early in the VDDD edge, while the sign drive has not yet pulled a
quad base down. The same point read (headroom, fast_hot, 85 C, 2.625 V, by hand through the bench's
own script with the decoder netlist swapped):

| DAC line driver | Largest Vce, VDDD late (V) |
|---|---|
| cell that ends the logic, no buffer | 1.485 |
| `sg13g2_buf_2` | 1.503 |
| `sg13g2_buf_4` | 1.502 |
| `sg13g2_buf_4`, the sign lines buffered as well | 1.508 |
| `sg13g2_inv_4` from the line's complement (now) | 1.503 |

The inverters that now drive the lines (design note on the slow DAC line) read 1.5034 V there
(1.5050 V with the ramp's steps cut from 5 ns to 0.5 ns), and the same point's LO run 1.4123 V
against 1.4316 V with the buffers, its thin-oxide peak 1.433 V against 1.483 V. Buffering the sign
lines too does not help, because the quad bases fall through their own RC (about 1 kohm and
0.5 pF) whatever drives the sign switches. The line drivers stay, because without them the walk
misses its rows by far.

A sign hold now takes the sign tail through R0 while VDDD is absent, so the quad bases start from
the on level rather than VCC. The same point then reads 1.3347 V in this sequence and 1.4123 V at
worst over the point, from the LO run (headroom, fast_hot, 85 C, 2.625 V, by hand through the
bench's own script on the drawn and extracted VGAs). The design note on the sign hold gives the
circuit and the other points.
