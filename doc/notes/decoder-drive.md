# Slow DAC line from the decoder

## What was seen

With the unit-cell VGAs the walk at tt (1.6 ns a word) read 4.73 degrees RMS, and two words carried
nearly all of it: words 11 and 27 lay 17.5 and 18.1 degrees from their AC phases, every other word
within 2.3 degrees (walk, tt, the bench's own script with each word's phases printed). Words 3 and
19, which make the same step on the other VGA, were clean.

## Cause

Words 11 and 27 are the only words where the I DAC turns its MSB on (code 6 to 8). ABC had ended
the logic of `im[3]` in a `sg13g2_nor2b_1`, whose pull-up is two PMOS in series, and `imb[3]` in an
`inv_1` behind it. That line runs across the drawn VGA to the steering gates of eight unit cells.
In a 6 ns run from word 10 to word 11 (plain ngspice, tt, word edge at 1.05 ns, 8-period fits)
`im[3]` needed about 2 ns to reach 1.15 V and `imb[3]` fell only after it, so the word was still
moving at the end of its 1.6 ns. The Q DAC's MSB is driven by an `a21o_1` and switched in about
0.3 ns.

## Fix

The synthesis script puts a `sg13g2_buf_4` on every DAC line (`iopadmap` on `im`, `imb`, `qm` and
`qmb`, 16 buffers and 64 more MOS). In the same run `im[3]` reaches 1.12 V within 0.45 ns of the
word's pin edge, and the output phase is within 0.15 degrees of its final value 0.85 ns after the
edge. The sign lines drive one small inverter in each VGA and the skew lines change only with the
trim, so they keep the cells that ABC chose.

## Inverters in place of the buffers

Each buffer is two stages, and with them the operating point of the whole macro became the slowest
part of every AC measurement. At tt, operating points at the 32 states in turn took 253 Newton
iterations each on average with `sg13g2_buf_4` on the DAC lines, 165 with the cell that ends the
logic driving each line, and 208 with one `sg13g2_inv_4` on each line (plain ngspice on the rotate
bench's deck, gmin stepping as the benches run it). With two stages on a line, gmin stepping met a
solution of NaN at a gmin of 1e-5 S at most states and went on in smaller steps; the decoder alone
took 218 iterations with the buffers and 96 without them. No gmin factor helps the inverter
drivers: 3, 5, 7, 15, 20, 40 and 50 took 9,162, 8,353, 7,775, 7,236, 8,727, 10,651 and 10,511
iterations over the 32 states, against 6,663 at the default 10. X2 and X8 inverters took 6,201
and 6,433.

Each DAC line is now driven by an X4 inverter from the complement of the line, which ABC computes
in the logic (`flow/line_driver.v`), so the line has the buffer's output stage without its first
stage. The decoder test now proves the cell netlist equal to the RTL for every input (a SAT proof
on a miter of the two), because the complement is made by the synthesis script and not by the RTL.
