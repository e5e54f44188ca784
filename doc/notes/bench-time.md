# Bench time

One clean-clone sign-off of the first cut used 24,700 CPU seconds, most of it in rotate (63 runs),
walk and headroom. Two things set the time: an operating point after every change of the phase word
or a trim code, and the integration of a 24 GHz transient at a 2 ps step.

## What changed

- The phase word and the trim codes are DC sources in the fixture, and the driver now sets them with
  `alter` (`ngspice::set_pins`) where the first cut used `alterparam` and a full reset. A reset puts
  the deck's values back, so the driver applies every pin again after each reset. The rotate table
  at tt came out the same to the printed digit.
- Every bench deck sets `.options klu`. KLU misses some operating points that Sparse finds (see
  below), so a measurement or a transient whose operating point fails is made once more from a
  reset with Sparse, and the next reset returns to KLU. Each bench prints how many points needed it.
- The transients of swing, walk and the headroom LO run use the trapezoidal rule at the same 2 ps
  maximum step (swing now at 1 ps, below). Gear at 2 ps read the output amplitude about 5 % low
  (tool notes, measured on the first cut), and trap is faster at the same step.
- The headroom ramp runs, which have the LO off, let the error control choose the step up to 5 ns
  where the first cut held it at 0.5 ns.
- The driver waits for ngspice's output in the event loop instead of polling, and no longer stops a
  command on a clock. A command is bounded by the count of lines that ngspice prints, and the
  sign-off's own `minutes` ends a run that hangs.

## What failed on the way

- The trim bench stopped in its minus_minus case with "Transient op failed, timestep too small" at
  the LPB diode `xdut.xbias.xql`, state 18, with 39.6 uA pulled out of the Q reference. With KLU the
  point failed from a reset as well; with Sparse it converged (plain ngspice through the bench
  driver, the trim deck at tt). The Sparse retry above was added for it.
- The headroom LO run at tt, 85 C and 2.375 V found no operating point with KLU ("Transient op
  failed, timestep too small" at the LPB diode) and gave no figure in the drawn core's first
  clean-clone run. Its LO deck is now run again with Sparse when that happens, and the point reads
  1.3195 V (headroom, clean-clone sign-off run).
- The headroom ramp runs start with every supply at zero, where KLU finds no operating point at
  fast_hot. They keep Sparse.
- The walk's last fit window ended 1e-17 s past the last printed time and was refused. A window edge
  within a millionth of the run's span past its end now counts as inside.
- The supply bench read 31.4 mA at state 4 and 22.9 mA at state 8, where the operating point draws
  25.6 mA in every state. A transient that follows another one in the same ngspice run starts from
  a point that is no operating point (its first sample read −11.3 mA). Every transient now begins
  with a reset, and the supply bench reads 25.75 to 25.78 mA in all eight states (supply, tt).

## Convergence of the transient settings

Each changed setting was run again at half its step. The figures and the limit's margin:

| Bench, point | Figure | 2 ps | 1 ps | Tenth of the margin | Run |
|---|---|---|---|---|---|
| swing, tt | amplitude_mv | 264.0 | 269.9 | 6.4 | swing, tt, signoff sim and by hand with `-step 1p` |
| swing, tt | follower_min_frac (VGA input) | 0.282 | 0.280 | 0.008 | same |
| swing, tt | h2_dbc (stretch) | −73.5 | −90.8 | 4.4 | same |
| headroom, fast_hot 2.625 V 85 C | vce_max_lo_v | 1.4541 | 1.4543 | 0.0046 | headroom, signoff sim, and by hand with `-step 1e-12 0.5e-9` |
| headroom, same | lv_max_lo_v | 1.3678 | 1.3683 | | same |
| swing, tt at 85 C and 2.375 V | amplitude_mv | 200.02 | 199.05 | (row missed at 1 ps) | swing, signoff sim at each step, circuit of commit 5f84229 |

At the typical die's hot end the amplitude moved by 0.5 % from 2 ps to 1 ps and decided the row, so
the swing bench now runs at 1 ps, where its runs take about 40 % longer (207 s against 148 s of
`signoff sim` at that point, with cores to spare on this machine). At 0.5 ps the same point reads
198.1 mV (design note on the output amplitude on the typical die at the hot end).

The walk did not converge at 2 ps. Its figures at three maximum steps (walk, tt, trap, signoff sim
for 2 ps and by hand with `-step 1p` and `-step 0.5p`):

| Figure | 2 ps | 1 ps | 0.5 ps | CPU s |
|---|---|---|---|---|
| rms_phase_deg (function_tt, at most 2.0) | 1.856 | 1.998 | 2.005 | 469, 488, 733 |
| step_error_deg (function, at most 5.6) | 3.074 | 3.123 | 3.125 | |
| tran_ac_deg | 2.59 | 3.02 | 3.04 | |

The walk now runs at 1 ps, which costs about what 2 ps did. Between 1 ps and 0.5 ps the RMS phase
moves by 0.007 degrees, more than a tenth of a margin that is itself only 0.002 degrees: the
converged figure sits on the limit, and the first cut's 1.64 degrees (gear, 2 ps) was the
integration's damping.

The ramp runs were checked against the first cut's 0.5 ns step, ten times finer than the new 5 ns:

| Sequence, fast_hot 2.625 V 85 C | vce at 0.5 ns | vce at 5 ns | Tenth of the margin |
|---|---|---|---|
| slow_iref_after | 1.4192 | 1.4192 | 0.0081 |
| fast_iref_after | 1.4348 | 1.4320 | 0.0065 |
| slow_iref_with | 1.2730 | 1.2730 | 0.0227 |
| fast_vddd_after | 1.5284 | 1.5288 | (row missed) |

The amplitude passes with little to spare, and the second harmonic does not pass: below −70 dBc it
is the integration's own error and moves with the step, so only its distance from the −30 dBc
stretch limit means anything. The ramp step and the walk are in the table of results below.

## CPU time per run

CPU seconds (user and system) of one `signoff sim` run at tt unless stated, one run at a time, while
other work shared the machine. The first cut's figures are its clean-clone CI run divided by the
number of runs, except rotate, which was run again here.

| Bench | Runs in a sign-off | First cut, each | Now, each | Run |
|---|---|---|---|---|
| rotate | 63 | 109 | 27 to 44 | rotate, tt: 44 s alone with `--samples 0`, 80 s for the nominal run and two samples with `--samples 2`; slow_cold and fast_hot 64 s together |
| trim | 1 | 1,150 | 264 | trim, tt |
| swing | 3 | 500 | 155 | swing, tt |
| headroom | 12 | 275 | 102 | headroom, fast_hot, 2.625 V, 85 C |
| walk | 3 | 2,100 | 488 (tt), 636 (slow_cold and fast_hot) | walk, 1 ps |
| supply | 1 | 149 (wall) | 116 | supply, tt |
| quiet | 3 | 370 | 134 | quiet, tt |

Headroom now trims first and runs four supply sequences and four more word changes. Trap and KLU
took its LO run from 142 s to 69 s, and the ramp step from about 50 s to 7 s a sequence.

Runs at the other corners (`signoff sim`, `--samples 0`, one at a time): rotate took 64 s for
slow_cold and fast_hot together, the walk 1,272 s for the two, swing and quiet 622 s for the two
corners of both, and headroom 1,177 s for its twelve points (one of which stopped early and took
139 s when run again). One sign-off of the present benches then takes about 6,300 CPU seconds:

| Bench | CPU s in a sign-off |
|---|---|
| rotate, 63 runs at 27 to 44 s | 1,700 to 2,770 |
| walk | 1,760 |
| headroom | 1,320 |
| swing | 500 |
| quiet | 410 |
| trim | 260 |
| supply | 120 |

That is against 24,700 before and an aim of 6,000. Rotate is now mostly its 59 operating points a
run (20 in the trim, 5 in the GT sweep, 32 in the table), at 0.4 to 0.6 s each, and the walk is one
51 ns transient of the whole macro.

## With the drawn core

The figures above were taken on the first cut's four-slice VGAs. The 15-unit VGAs carry about four
times the devices, and their extraction adds about a quarter again, so the same benches became 3 to
5 times slower: the rotate bench took 118 CPU s at tt (`signoff sim`, `--samples 0`, extracted filter
and VGAs) and the headroom LO run about 340 s a point at fast_hot.

Two more things were found on the way:

- Every operating point ran its 100 plain Newton iterations, failed, and then converged by dynamic
  gmin stepping (218 iterations in all, plain ngspice on the rotate deck at tt). Plain Newton did
  not converge in 500 iterations either. `noopiter` in the configuration's options goes straight to
  gmin stepping (117 iterations), and rotate at tt went from 118 to 90 CPU s with the same figures to
  the printed digit.
- With the extracted core, a rotate run's 60 AC analyses and their operating points kept every node
  vector, and several runs of a sign-off stopped at ngspice's 4 GB data limit ("approaching max
  data size"). Each AC measurement now saves only the output and drops its plots once read; a rotate
  run at slow_cold then peaked at 122 MB.

## Cutting the drawn core's time

A profile of one rotate run at tt on the drawn core (plain ngspice on the bench's deck, 6,702
equations) found the time in the device models: matrix load took 0.40 s of a 0.54 s operating
point, and removing the 282 decoder MOS for the trial cut it by 30 %, so the PSP MOS dominate. Each
operating point takes about 120 to 290 Newton iterations of dynamic gmin stepping from the
junctions' initial values. None of these shortened it: plain Newton with 400 iterations (it stops at
a singular PSP noise node, and with a 1e12 ohm shunt on every node it diverges instead), a
`.nodeset` of the state-0 solution (10 iterations for state 0, but every other state falls back to
gmin stepping), a gmin factor of 2, 3, 5, 30, 100 or 1000 (3 saved 11 %, the others lost up to
100 %), fixed gmin steps, and source stepping.

The transients are limited by the error control, not by their step cap: a 1.2 ns run at tt took 828
points under a 2 ps cap, and the headroom LO run at tt, −20 C and 2.625 V took 319 s at a 4 ps cap
against 314 s at 2 ps.
Loosening the error control (`trtol=20`) saved 18 % but moved the output phase by 1.9 degrees, so it
was not taken.

What was changed:

- The trim's skew search steps from ST = 4 towards 90 degrees instead of measuring all eight codes
  (design review, T1 to T9), so a trim takes 6 to 12 AC operating points instead of 20. Rotate's GT
  sweep takes GT = 8, the trimmed GT and Q from the trim's own phasors, 2 operating points instead
  of 5.
- The quiet bench, whose LO is off, caps its step at 10 ps instead of 2 ps. At tt the ringing read
  0.000269 and 0.1527 mV (differential and single-ended) against 0.000268 and 0.1525 mV at 2 ps,
  and the run took 166 CPU s instead of 531 (quiet, tt, by hand through the bench's own script).
- The walk gives each word 1.4 ns instead of 1.6 ns, now that the decoder's DAC lines settle within
  0.5 ns (design note on the slow DAC line). At 1.2 ns the slow_cold walk's largest step error was
  5.90 degrees against 5.6 (tt 1.50, fast_hot 1.42); at 1.4 ns it is 1.63 degrees, with every word
  within 0.89 degrees of its AC phase (walk, `signoff sim` at 1.2 ns, by hand through the bench's
  own script at 1.4 ns).
- The decoder's 16 output buffers add 64 MOS to every run.

## Fewer MOS fingers in the VGA

Magic extracts every gate finger as a device, and each PSP instance costs the same whatever its
width. Drawing the VGA's multi-finger MOS with fewer fingers (VGA layout note, Finger counts) took
the extracted VGA from 176 MOS to 123. User CPU seconds of rotate at tt with `--samples 0`, at most
two runs at a time on separate cores while other work shared the machine:

| Run | Former fingers | Fewer fingers |
|---|---|---|
| `signoff sim`, codes from the trim (GT 7 and ST 3 before, GT 6 and ST 4 now) | 102.6, 111.6, 111.8 | 110.0, 101.2, 103.6, 96.4 |
| Rotate bench by hand, codes held at GT 7 and ST 3 | 120.5, 112.3 | 102.1, 98.5 |
| Rotate bench by hand, codes held at GT 6 and ST 4 | 97.9, 95.0 | 78.0, 83.2 |

The by-hand runs were made in pairs, one with each layout, started together on separate cores, and
at equal codes a run costs 14 to 16 % less. The `signoff sim` runs were not paired. They average
108.6 s before and 102.8 s after, although GT 6 with ST 4 costs a sixth to a fifth less than GT 7
with ST 3 in either layout: repeats of the same run spread by 10 to 20 % with the load on the
machine, so only the paired runs measure the change.

Swing at slow_cold took 433 and 416 CPU s with the former fingers and 503 and 361 s with fewer
fingers. The 503 s run shared the machine with two other simulations. The 416 and 361 s runs were
started together on separate cores and put the saving of a transient near 13 %.

The clean-clone CI with all of the above took 19,011 CPU s and 3,500 s of wall time on 8 cores,
against 24,348 s and 4,563 s before: rotate 6,600 s, headroom 5,185 s, walk 4,058 s, swing 1,195 s,
trim 720 s, quiet 428 s and supply 299 s (run folders' wall times under the full load).

## Operating points, line drivers and a looser error control

Every operating point starts from zero. An operating point from the previous state's solution
would need a few iterations, but ngspice starts its AC analysis from the junctions' initial values:
with plain Newton first (no `noopiter`), and with spice3 gmin stepping from 1e-10 to 1e-3 S
(`gminsteps` 2 to 10), every later state failed and fell back to source stepping (plain ngspice on
the rotate deck at tt, states changed by `alter`). The VBIC transistors restart at their critical
junction voltages whatever the previous solution was. Source stepping alone found no point, and
`nodedamping` cost iterations.

The iterations are set by the decoder. At state 0 the whole macro took 235 iterations, the macro
with the decoder replaced by fixed levels 84, and the decoder alone 218, of which a gmin step that
met a NaN solution at 1e-5 S cost about 50 and the smaller steps after it about 60 more. Without its
output buffers the decoder alone took 96 (design note on the slow DAC line). The decoder's DAC lines
are now driven by one X4 inverter each instead of a two-stage buffer: over the 32 states at tt an
operating point takes 208 iterations on average instead of 253, and the decoder has 32 fewer MOS.
Rotate at tt read the same figures to the printed digit, and the walk and the headroom's LO run
read lower (the walk's step error at slow_cold went from 1.63 to 1.38 degrees, and the LO run at
fast_hot, 85 C and 2.625 V from 1.4316 to 1.4123 V; same note and the design note on the supply
sequences).

The transients of three benches now run at reltol = 1e-3 instead of the deck's 1e-4. Each pair was
run by hand through the bench's own script at the same point, one at a time per core while other
runs shared the machine:

| Bench, point | Figure | reltol 1e-4 | reltol 1e-3 | Tenth of the margin | CPU s, 1e-4 and 1e-3 |
|---|---|---|---|---|---|
| walk, tt, buffered lines | rms_phase_deg | 0.9817 | 0.9818 | 0.10 | 1,312 and 1,156 |
| | step_error_deg | 1.2589 | 1.2588 | 0.43 | |
| | tran_ac_deg | 0.6307 | 0.6305 | | |
| | follower_min_frac | 0.202 | 0.202 | 0.0002 | |
| walk, slow_cold, inverter drivers | rms_phase_deg | 1.3258 | 1.3258 | | 1,412 and 1,332 |
| | step_error_deg | 1.3763 | 1.3771 | 0.42 | |
| | tran_ac_deg | 0.9825 | 0.9831 | | |
| | follower_min_frac | 0.211 | 0.211 | 0.0011 | |
| supply, tt, inverter drivers | current_ma | 29.5097 | 29.4929 | 0.049 | 319 and 167 |
| headroom LO run, fast_hot, 85 C, 2.625 V, buffered lines | vce_max_lo_v | 1.4316 | 1.4315 | 0.0068 | LO run 182 and 132 s |
| | lv_max_lo_v | 1.4827 | 1.4826 | | |
| headroom LO run, fast_hot, −20 C, 2.625 V, inverter drivers | vce_max_lo_v | 1.3612 | 1.3607 | 0.014 | LO run 230 and 159 s |
| | lv_max_lo_v | 1.4322 | 1.4322 | | |
| headroom LO run, slow_cold, 85 C, 2.625 V, inverter drivers | vce_max_lo_v | 1.4445 | 1.4445 | 0.0056 | LO run 197 and 137 s |
| | lv_max_lo_v | 1.1885 | 1.1886 | | |
| quiet, tt, buffered lines | ring_mv | 0.000269 | 0.000155 | 0.1 | 166 and 115 |
| | ring_cm_mv | 0.1527 | 0.1533 | 0.08 | |

The walk's step is then held by its 1 ps cap, so the saving is small there, and the walk now runs
at a 2 ps cap with reltol 1e-3. Against 1 ps at 1e-4, with the inverter drivers (walk, by hand
through the bench's own script):

| Corner | Figure | 1 ps, 1e-4 | 2 ps, 1e-3 | Tenth of the margin |
|---|---|---|---|---|
| tt | rms_phase_deg | 0.9615 | 1.0557 | 0.104 |
| | step_error_deg | 1.0826 | 1.1068 | 0.45 |
| | tran_ac_deg | 0.6432 | 0.7128 | |
| | follower_min_frac | 0.202 | 0.202 | 0.0002 |
| | CPU s | 1,354 | 845 | |
| slow_cold | rms_phase_deg | 1.3258 | 1.3332 | |
| | step_error_deg | 1.3763 | 1.3584 | 0.42 |
| | tran_ac_deg | 0.9825 | 1.0845 | |
| | follower_min_frac | 0.211 | 0.212 | 0.0011 |
| | CPU s | 1,412 | 891 | |
| fast_hot | rms_phase_deg | 0.9376 | 0.9746 | |
| | step_error_deg | 1.2969 | 1.3072 | 0.43 |
| | tran_ac_deg | 0.5575 | 0.6277 | |
| | follower_min_frac | 0.223 | 0.221 | 0.0023 |
| | CPU s | 1,337 | 807 | |

The RMS phase at tt moves by 0.094 degrees, just inside a tenth of its margin, and in the
pessimistic direction. The headroom's LO run
takes 1e-3 as well, and the rest keeps 1e-4:

- The headroom ramps: at fast_hot, 85 C and 2.625 V the sequence with VDDD late stopped at a step
  too small at 1e-3 and read 1.4870 V in its 0.5 ns rerun, against 1.5019 V at 1e-4 and 5 ns, 15 mV
  against a row that it misses by 2 mV, and the point took longer (402 against 327 CPU s).
- Swing: the follower floor moved from 0.201 to 0.202 against a margin of 0.001 (amplitude 277.3
  against 275.4 mV).

A ramp run that stops at a step too small is now run again at 2 ns before the first cut's 0.5 ns.
At slow_cold, 85 C and 2.625 V the sequence with VDDD late needs it: at 2 ns it read 1.4270 V in
96 s, against 1.4269 V in 243 s at 0.5 ns (headroom, by hand through the bench's own script). At
the point that misses the row (fast_hot, 85 C, 2.625 V) the same sequence read 1.5034 V at 5 ns,
1.5049 V at 2.5 ns and 1.5050 V at 0.5 ns, all at reltol 1e-4.

The headroom ramps were also tried with KLU and `uic`, starting from zero instead of from the
operating point with every supply at zero that only Sparse finds: the sequences took about a
fifth less time, but the thin-oxide peaks moved by 38 mV at the start of the run, so they keep
Sparse and their operating point.

The clean-clone CI with the inverter drivers, the looser error control, the 2 ps walk, the 2 ns ramp
retry and the VGA's sign hold took 15,126 CPU s and 2,685 s of wall time on 8 cores, against 19,011 s
and 3,500 s before: rotate 5,832 s, headroom 3,804 s, walk 2,638 s, swing 1,250 s, trim 588 s,
quiet 373 s and supply 186 s (run folders' wall times under the full load). The walk's three runs
started only after rotate's 63, about 26 minutes into the CI run, and set its end.

## The decoder's lines from its truth table

Where the phase word is held through an analysis, the decoder's 282 MOS only add Newton iterations:
an operating point with AC at tt took 237 iterations with them and 84 with the 25 output lines held
by sources (opcheck deck, plain ngspice). Those analyses now drive the lines from the decoder's own
truth table. `flow/decoder_truth.sv` runs the RTL in Icarus over every word and ST code and `make`
writes the 256 rows to `build/decoder/truth.txt`. Each bench writes a subcircuit `picvex_lines` into
its run folder from `spice/picvex.spice`, with the decoder instance replaced by one DC source and
resistor a line and every other instance and net name kept, so probe paths such as `xdut.xinbuf.*`
are unchanged. `phasor::set_word` and `trim::apply` set the 25 sources with `alter` whenever the
word or ST changes.

The resistors are the decoder's own output resistance at its operating point (tt, words 12 and 21,
10 uA into each line): 243 ohm low and 428 ohm high on the X4 inverters of the DAC lines, and
1.0 to 3.4 kohm on the X1 cells of the sign and skew lines. We use 330 ohm and 1.5 kohm. The lines
carry no DC current, so the value only sets how much LO the gates couple onto them.

The truth table is used by rotate, the trim bench, swing and quiet, and by the trim and the AC
table of the walk, headroom and supply. The walk's transient, the headroom's LO run and supply
ramps, and the supply bench's transients keep the decoder's transistors.

One rotate run at tt both ways, same trim codes (GT 7, ST 3), rotate bench by hand through its own
script (`-decoder` keeps the transistors), nominal die:

| Figure | Decoder transistors | Truth-table lines |
|---|---|---|
| rms_phase_deg | 1.1827 | 1.1828 |
| rms_gain_db | 0.2911 | 0.2911 |
| step_error_deg | 1.3522 | 1.3525 |
| gt_i_phase_deg | 0.3465 | 0.3465 |
| gt_reach_low_pct | 15.431 | 15.434 |
| gt_reach_high_pct | 16.339 | 16.335 |
| Largest phase difference over the 32 states at 24.125 GHz | | 0.0011 deg (state 29) |
| Largest gain difference over the 32 states | | 0.0004 dB (state 16) |
| CPU s | 73 | 23 |

The other benches that moved to the truth table, `signoff sim` at tt with `--samples 0` against the
same bench with the decoder's transistors:

| Bench | Figure | Decoder | Lines | Tenth of the margin |
|---|---|---|---|---|
| swing | amplitude_mv | 277.672 | 277.682 | 7.8 |
| | follower_min_frac | 0.201 | 0.201 | 0.0001 |
| | h2_dbc (stretch) | −71.02 | −70.08 | |
| trim | before_min_deg, after_max_deg | 3.40, 2.32 (clean-clone CI) | 3.4026, 2.3242 | 0.09 |
| | injected_gain_pct, injected_skew_deg | 12.50, 6.25 (clean-clone CI) | 12.496, 6.250 | 0.05, 0.025 |
| supply (trim only) | current_ma | 29.60 (clean-clone CI) | 29.6044 | 0.04 |

The swing pair was run as `signoff sim` with the lines and by hand through the bench's own script
with the transistors. The trim and supply benches are compared with the last clean-clone run, so
only its printed digits can be compared. The follower floor matches to the printed digit, which is all the row's margin allows us to read.
The second harmonic is the integration's own error (see above).

## Supply current over the tt samples

The supply row judges the nominal die only, while the bias mirror's mismatch spreads the whole
macro's current (design review, F14). A project row, `supply_samples`, judges every tt
mismatch sample at its own trim codes. Its figure comes from each rotate run at tt:

- the operating point of states 0, 4, 8 and so on to 28 at the trimmed codes with the decoder's lines held,
- plus the LO's share, the mean current of a 1 ns transient at state 0 with the lines held (the
  supply bench's window and settings) less that state's operating point,
- plus the decoder's own current at a held word, 0.0001 mA at VDDD in the supply bench's transient
  with its transistors, added as a constant.

On the nominal die at tt rotate read 29.6039 mA (operating points 29.5261 to 29.5266 mA, LO share
0.0773 mA) and the supply bench 29.6044 mA, 0.0005 mA apart against a tenth of the margin of
0.04 mA. The nominal die prints the same at GT = 15 as `supply_gt15_ma`, 30.3030 mA, from the
operating points at GT = 15 and the share at the trimmed code. The share adds 20 CPU s to each tt
rotate run.

Over the 20 tt samples the figure ran from 26.51 mA (sample 5) to 31.67 mA (sample 13), and 10
samples were above 30 mA (rotate, tt, `--samples 20`). That is the spread of the bias mirror that
the design review found (F14), so the row stands on the pending list until the mirror and the
nominal current are changed. The LO's share ran from 0.065 to 0.082 mA over the nominal die and
the samples.

Three things failed on the way:

- The first operating point read for the supply printed no branch currents: the `save outp outn`
  that each AC measurement issues stays in force for later analyses. The operating point now saves
  the two supply branches itself.
- Icarus 13 reported the truth table's outputs as unknown through `$isunknown` on a concatenation,
  the fault that the decoder test already works round. The generator uses a reduction XOR too.
- The decoder subcircuit sits in a file that the signoff netlist includes, so the line netlist's
  writer follows `.include` lines to find the decoder's ports.

## The headroom and the walk

The headroom's trim now runs on the truth table, and its LO run and supply ramps keep the decoder's
transistors. At tt, 2.625 V and 85 C both trims gave GT 7 and ST 3, and the run printed the same
figures with either (vce_max_v 1.3992 V, lv_max_v 1.3108 V, lv_analog_max_v 1.2460 V; headroom,
`signoff sim` with the lines and by hand through the former script with the transistors). The two
runs took 286 and 240 CPU s while other runs shared the machine, so the trim's saving of about 20 s
is lost in the spread.

Moving the LO run's eight held states to the truth table saves nothing. Every state of the run is
entered by a word change, and its 0.7 ns are what that change needs before the next one: at
fast_hot, 2.625 V and 85 C the largest thin-oxide voltage of the run (1.4333 V, a DAC line gate) came
271 ps after the word edge at 4.2 ns (headroom, `signoff sim`). A run that keeps all eleven word
changes on the decoder's transistors is the whole 8.4 ns, and a second run of the held states would
only add to it. The LO run took 140 to 144 s of a headroom point, the four ramps 130 s, and reading
the 351 node voltages of every saved point in Tcl about 8 s of the LO run's share (4,283 points,
timed on a file of the same size).

The walk at tt took 672 CPU s (walk, tt, `signoff sim`). The trim and the 32-state AC table now run
on the truth table and take about 25 s, so the 44.8 ns transient with the decoder acting is the
rest, about 14 s a nanosecond. Its length is 32 words of 1.4 ns, the number of words is the row's,
and the 2 ps step cap is held by the checks above. The fit window (0.33 ns at the end of each word)
costs nothing of its own. A 1.2 ns word was tried at tt:

| Figure, walk at tt | 1.4 ns | 1.2 ns | Tenth of the margin |
|---|---|---|---|
| rms_phase_deg | 1.2760 | 1.2669 | 0.072 |
| step_error_deg | 1.4196 | 1.3479 | 0.42 |
| tran_ac_deg | 0.7146 | 0.7909 | |
| follower_min_frac | 0.202 | 0.202 | 0.0002 |
| CPU s | 672 | 615 | |

(1.4 ns by `signoff sim`, 1.2 ns by hand through the bench's own script with `-word 1.2`.) It saved
8 % and moved the transient's distance from the AC phases by 0.08 degrees, and slow_cold, where
1.2 ns failed with the former line buffers, was not run at 1.2 ns, so the walk keeps 1.4 ns. What
holds the walk at its share is the decoder's transistors in a 44.8 ns transient at a 2 ps cap.

## CPU time with the truth table

CPU seconds (user and system) of `signoff sim` with `--samples 0` unless stated, at most two runs at
a time on separate cores while other work shared the machine:

| Bench | Runs in a sign-off | CPU s a run | Run | Sum, runs times CPU |
|---|---|---|---|---|
| rotate at tt, with the supply share | 21 | 51 | rotate, tt, `--samples 20 -j 1`: 1,074 s for the nominal die and 20 samples | 1,074 |
| rotate at slow_cold and fast_hot | 42 | 30 | rotate, both corners, 61 s | 1,273 |
| headroom | 12 | 286 and 295 | headroom at tt and at fast_hot, both 2.625 V and 85 C | 3,480 |
| walk | 3 | 672, 658, 579 | walk at tt, slow_cold, fast_hot | 1,909 |
| swing | 3 | 215, 212 | swing at tt, and slow_cold with fast_hot together | 640 |
| trim | 1 | 183 | trim, tt | 183 |
| quiet | 3 | 79, 60 | quiet at tt, and slow_cold with fast_hot together | 199 |
| supply | 1 | 170 | supply, tt | 170 |

With the ppf, opcheck and vga runs and the planted faults at their last clean-clone times (241 and
184 s), one sign-off comes to about 9,350 s as the sum of runs taken alone. With the decoder's
transistors this round measured rotate at 58 s (tt) against 27 s without the supply share, and swing
at 301 s against 215 s. Scaling each bench's last clean-clone time by what was measured here gives
about 12,000 CI seconds (rotate 3,700, headroom 3,800, walk 2,400, swing 900, the rest 1,200), and
the factor of 1.5 to 2 between CI and the sum of runs alone that the first cut showed gives 14,000
to 18,700. Either way one sign-off stays above 9,000 CPU seconds. The headroom's LO run and supply
ramps and the walk's transient carry the decoder's transistors and are about half of what is left,
and the 63 rotate runs most of the rest.

## The first clean-clone runs with the truth table

Clean-clone runs of `bash .ci/run` with an empty HOME, on this 8-core machine:

| Commit | CI CPU time | CI wall time | What changed before it |
|---|---|---|---|
| dd06197 | 10,156 s | 1,813 s | truth-table lines, core drawn, bias and bank resized |
| 974f6fc | 9,718 s | 1,881 s | input-stage follower sinks 2.6 % wider, summing coil 0.285 nH |
| fb40b6c | 10,723 s | 2,162 s | one MIM procedure and one SPICE reader (same figures); other runs shared the machine |
| 558da88 | 11,156 s | 2,025 s | one Sparse retry procedure (same figures); another run shared the machine for its first minutes |
| 5f84229 | 19,457 s | 3,567 s | rows at the slow process and passives at 85 C and 2.375 V (8 rotate runs and a swing run more), GT leg switches 1 um per unit; a single-threaded make crossed run shared the machine for its first 51 minutes, and one rotate run at fast_hot alone took 74.5 s on the circuit of commit aaf1634 and 77.3 s on this one, against 46 s in the run folders of 974f6fc's run |
| 4c5af42 | 8,413 s | 1,439 s | summing shunt 8.4 kohm, swing at 1 ps and a fifth swing run (typical die at 85 C and 2.375 V); nothing else ran on the machine, and the runs of every bench but swing took 2.3 to 3 times less than in the run of 5f84229 (swing, now at 1 ps, 2.1 times less a run) |
| 754f676 | 10,929 s | 1,898 s | substrate tie along the bottom of the VGA's device row; another 8-core machine with nothing else running, on which every bench's runs took 1.15 to 1.4 times as long as in the run of 4c5af42 and the trim run alone took 294 s (299 s in this CI) |

The runs of 974f6fc, fb40b6c and 558da88 simulate the same circuit, so their spread of 15 % is the machine's, not the
work's. Each bench's share in the run of 974f6fc, from the times of its run folders (wall time with eight or
more runs side by side): headroom 3,231 s (12 runs of 235 to 330 s), rotate 2,908 s (63 runs, 55 s on
average at tt, 36 at slow_cold, 46 at fast_hot), walk 1,731 s, swing 700 s, trim 339 s, quiet 184 s,
supply 156 s, and the ppf, opcheck and reach runs 102 s together. The earlier estimate of about
12,000 CI seconds scaled each bench by its time alone; the run came out nearer the sum of runs alone
(9,350 s), so most of the factor of 1.5 to 2 seen on the first cut was not there this time.

Three smaller cuts were measured on the nominal die at tt (plain ngspice through the benches' own
procedures, while a sign-off run shared the machine) and not taken:

- An ngspice start with the extracted core and the line netlist takes 2.9 s and the first reset at
  the corner 0.9 s, against 0.7 to 1.1 s for an operating point with AC. A rotate run makes about
  45 such points, so the start is under a tenth of it.
- The LO's share of the supply in each tt rotate run comes from a 1 ns transient (9.7 s). Ending it
  at 0.6, 0.5 or 0.4 ns with 5, 4 or 3 whole periods read 0.0867, 0.0887 and 0.0899 mA against
  0.0775 mA (nominal die) and 0.0795 to 0.0826 against 0.0708 (sample 8), in 5.2 to 6.5 s. It
  saves about 4 s a run, 90 s a sign-off, and reads up to 0.012 mA high.
- The ramps of the headroom take 28 to 38 s each, four at every one of its 12 points (about 1,500 s
  a sign-off). Their time is the 2 us sequence itself with the decoder's transistors at reltol 1e-4
  with Sparse (500 to 630 time points). The bias filters' time constants, estimated from their rhigh
  and MIM sizes, are 0.2 to 0.25 us, so the last 0.8 us after the latest event were kept and an
  earlier end was not tried; the looser error control was refused before (see above).
