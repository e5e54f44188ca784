Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
specification. A second reading of the plan added cases S1 to S3. The first cut (every block as
transistors, the decoder as standard-cell transistors, the trim procedure and its benches) was then
read as a design review reads it, from its netlists, benches, design notes and one clean-clone CI
run, which added F1 to F12. The revised plan (filter in rsil and cap_cmim with a graded skew bank,
the trim in the specified order, the CPU budget) was read once more against ideal nodal solves of the
filter, which added P1 to P4. The change of the trim's skew search from a sweep of all eight codes
to a search that steps from ST = 4 towards 90 degrees (for simulation time) was read by a reviewer
with only the specification and the changed plan, which added T1 to T9. The drawn core (filter and
VGA drawn and extracted, the trim in the specified order, the sign hold) was read from its netlists,
benches, notes and one clean-clone CI run, with plain ngspice runs on that run's decks, which added
F13 to F18, and the plan revised for them was read once more by hand sums, which added P5 to P9. The
crossed corners added X1 to X8. Each line gives the failing case, how much it matters, what was
changed and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A switched shunt cap on the Q filter outputs moved the Q amplitude 2 to 4 % per degree of
       skew. In the +12 %, Q-lagging trim case GT ran out and 2.4 to 2.9 degrees RMS remained.
     - blocks trim_after
     - The skew bank sits across the Q branch's second-stage capacitors.
     - ``trim`` (trim_after), ``ppf`` printing skew, I/Q ratio and Q amplitude at each ST code,
       rows skew_reach_low and skew_reach_high
   * - R2
     - A GT step scales the I slices and moves the I phase, about 1.8 degrees for 15 %, after the
       skew had been set.
     - margin
     - Withdrawn (see F6). The procedure first applied a predicted GT before its ST search, which is
       not the specified order. The circuit has to keep the shift small instead.
     - ``trim`` prints the final skew of each case (``*_final_skew_deg``)
   * - R3
     - The trim bench injected gain with a shunt resistor and skew with a shunt cap, so two cases
       measured under 6 degrees and two over 17.
     - blocks trim rows
     - Gain is a current into or out of the Q DAC reference, skew a cap_cmim across the second-stage
       capacitors of the Q branch (Q lags) or of the I branch (I lags), both added by the bench.
       The bench stops unless each case measures 12 to 13 % and 6 to 6.5 degrees with its signs.
     - trim_gain_injected, trim_skew_injected
   * - R4
     - Thirty Nx of bases on each filter output cost 14 dB, and the input followers cut off.
     - margin
     - An emitter follower between each filter output and its VGA, one dummy pair per VGA, input
       followers at 2.6 mA.
     - amplitude, supply_current, ``walk`` printing the transient-against-AC phase (tran_ac_deg)
   * - R5
     - Every HBT that can carry no current can stall the self-heating model when cold.
     - could void the slow_cold rows
     - Every such HBT (slice pairs and quads, dummy pair and cascode) has ``selft = 0`` with the
       reason beside it.
     - ``opcheck`` at slow_cold (operating point of state 4), then every slow_cold row
   * - R6
     - Thin-oxide nodes above 1.2 V with the lower pairs DC-coupled, and with IREF absent.
     - reliability
     - AC-coupled lower pairs on a ground-referenced level, DAC node at 0.5 V, thick oxide or
       rsil on every sink that follows VCC.
     - ``headroom`` printing lv_max_v, with a run at IREF = 0
   * - R7
     - The lower pair sat at Vcb near 0 on LO peaks and the cold Vbe was 80 mV high.
     - margin
     - CE collector 0.25 V below VCC, lower pairs AC-coupled, levels redone with the model's Vbe.
     - vce
   * - R8
     - The CI time left out the planted faults and the drawn blocks.
     - margin
     - Faults aim at short rows, and every bench is timed with ``signoff sim``.
     - CI wall time and bench times in the README
   * - F1
     - The input stage's followers (2.6 mA) pulled into a 31 ohm a side filter input and cut off once
       per LO cycle, and the clipped drive's third harmonic moved the I and Q zero crossings apart.
     - blocks the transient rows
     - The filter input is about 47 ohm a side. The input followers sink 4.6 mA behind 150 ohm of rsil,
       the VGA input followers 1 mA and the output followers 1.3 mA, each sized for its load's peak
       current.
     - follower_floor_swing and follower_floor_walk (``swing`` and ``walk`` print every follower's
       smallest emitter current over the LO cycle as a fraction of its mean, at least 0.2)
   * - F2
     - The filter used rhigh in series, so its ratio spread 25 % with process and was first order in
       RC; GT spent three codes on the filter at fast_hot.
     - blocks the trim at fast corners
     - The filter is rsil and cap_cmim only, two stages with staggered poles, drawn and extracted.
     - gt_reach_low and gt_reach_high (``rotate`` sweeps GT at state 0 about each corner's own ratio),
       ``ppf`` in ``signoff/ppf.toml`` on the extracted layout
   * - F3
     - Nearly all of the Q branch's second-stage capacitance was switched, so the skew steps ran from
       2.25 to 6.16 degrees.
     - margin
     - Seven graded units in thermometer order, decoded from ST[2:0] by the logic.
     - skew_step_ratio (largest step at most 1.5 times the mean), skew_reach (locked, extracted), the
       decoder bench's thermometer check
   * - F4
     - The supply figure counted the bench's mixer quad, which hung on the macro's VCC.
     - wrong figure
     - The mixer has its own source, and the current is read at the macro's VCC and VDDD pins over a
       whole number of LO periods.
     - supply_current (``supply``)
   * - F5
     - A 20 ns VCC ramp put 1.59 V on the CE pair, and the bench was changed instead of the circuit.
       Several start-up orders were never run.
     - false pass of vce
     - The CE base network recharges the input coupling four times faster (1 kohm and 400 uA). The
       headroom bench runs 20 ns and 1 us ramps, IREF with and after VCC, VCC before VDDD, a 4 to 20
       word change and a sign flip under current. With VDDD arriving after VCC the VGA's lower pairs
       reached 1.50 V, and a sign hold in each VGA now keeps the quad bases off VCC while VDDD is
       absent (design note on the sign hold).
     - vce (``headroom`` at every corner, supply and temperature end)
   * - F6
     - The procedure applied a predicted GT before its skew search, which is not the specified order.
     - the measured procedure was not the product's
     - Skew first, then measure again and set GT. R2 is withdrawn. The I phase moved by the final GT
       step is measured.
     - the trim tests (``make test-trim``), gt_i_phase (``rotate``)
   * - F7
     - The measurements that pick a worst or sum had no tests.
     - untested figures
     - Each is a procedure with tests of a known answer, unequal values in both orders, a factor of 2
       and a missing or garbled input.
     - ``make test-measure``, ``make test-vga``
   * - F8
     - The trim bench's before figure took each case's worst frequency, and swing, supply, headroom
       and quiet ran at GT = 8 and ST = 4.
     - false pass or wrong figure
     - The before figure is the smallest over cases and frequencies, and every bench trims first at
       27 C and 2.5 V.
     - trim_before, and the trimmed codes printed by each bench
   * - F9
     - The VGA follower sinks were in triode at slow_cold.
     - margin on amplitude
     - The sinks have their own gate line, ten times a 10 um diode, near 0.2 V of saturation voltage.
     - ``opcheck`` prints every follower sink's drain voltage at every corner
   * - F10
     - The VGA's input load changed with its code because the off slices' current went into one
       shared dummy pair.
     - costs the main figure
     - Every slice is built from identical unit cells, each with its own dummy pair, tail, cascode
       and bleeds, drawn in common-centroid order.
     - rms_phase (``rotate``, all corners and samples), step_error in ``signoff/vga.toml``
   * - F11
     - One CI run used 24,700 CPU seconds, beyond what a 2-core machine finishes in 120 minutes.
     - blocks landing
     - Codes set by ``alter``, KLU with a Sparse retry, trap at a checked step, and a driver bounded by
       counts. ``.ci/run`` prints its CPU time. With the drawn core, a stepping skew search, fewer
       MOS fingers in the VGA and shorter quiet and walk runs. One CI run took 8,413 CPU seconds
       (clean-clone run of commit 4c5af42), and 10,929 on a slower machine (clean-clone run of
       commit 754f676); the pending item ci-cpu-time holds the miss.
     - the CPU and wall time in the README, from ``.ci/run``
   * - F12
     - The first cut's leaf schematics were placed by a script, every pin joined by a label.
     - readability
     - The writer is removed. The filter and the VGA unit are drawn with wires; the other leaf
       schematics are still label-joined and are redrawn with the datasheet.
     - listed in ``signoff/pending`` (schematic-wires)
   * - P1
     - Seven equal skew units cannot reach +7 degrees above ST = 4 and step unevenly.
     - blocks skew_reach
     - Graded units, switched in thermometer order.
     - skew_reach (locked, ``signoff/ppf.toml``), skew_step_ratio
   * - P2
     - The input followers had no pull-down margin at 2.6 mA.
     - blocks the transient rows
     - As F1.
     - follower_floor_swing, follower_floor_walk
   * - P3
     - An rsil and cap_cmim filter cannot meet the project's 1.5 % ratio drift row.
     - a met row would fail
     - The row stays and is listed with its measured figure. Its effect is judged by rms_phase at
       the hot and cold corners after a 27 C trim.
     - ppf_ratio_drift, listed in ``signoff/pending``; rms_phase
   * - P4
     - The budget left out the I phase moved by the final GT step, and assumed ST = 4.
     - margin
     - A GT sweep at state 0 after the trim prints the I phase moved by the final step.
     - gt_i_phase (``rotate``)
   * - F13
     - The decoder's 282 MOS tripled the cost of every operating point, also where the word does not
       change, and one sign-off took 14,552 to 15,126 CPU seconds.
     - blocks landing
     - Where the word is held through an analysis (rotate with its GT sweep, trim, swing, quiet, the
       reach bench, and the trims of the walk, headroom and supply), the 25 decoder lines are driven
       from the truth table that the RTL gives in Icarus at build time, through the decoder's own
       output resistance. The walk's transient, the headroom's LO run and ramps and the supply
       bench keep the transistors. One rotate run at tt both ways agreed to 0.0011 degrees and
       0.0004 dB over the 32 states. One sign-off took 9,718 CPU seconds (clean-clone run of
       commit 974f6fc, 15,126 before); with the rows at the slow die's hot end, on this machine
       with every run about twice as long, it took 19,457 (clean-clone run of commit 5f84229), and
       8,413 with nothing else on the machine (clean-clone run of commit 4c5af42).
     - rotate both ways (design note on bench time); the CPU line of ``.ci/run``
   * - F14
     - The bias mirror of 0.56 um² devices spread the supply over the tt samples from 26.4 to 31.6 mA.
     - blocks supply on typical parts
     - Mir and Mn1 at 10 × 3.6 um, the PMOS master and its copies at L = 1 um (about 0.6 % for the
       pair, design note on the bias matching). The opcheck samples now run from 27.30 to 29.50 mA.
       A project row judges every tt sample at its own trim codes: 27.36 to 30.11 mA, one sample
       over 30 mA, after the input-stage sinks were widened 2.6 % to keep the follower floor.
       Open until the current plan of P6 comes with F18.
     - supply_samples (rotate at tt, 20 samples), listed in ``signoff/pending``; headroom at the tt
       sample with the least bias current (design note on headroom)
   * - F15
     - The filter's bench drove it from ideal sinks and loaded it with first-cut followers, so its
       skew reach read 7.6 degrees where the macro reached 5.8 to 6.8.
     - false pass of skew_reach
     - The ppf bench drives the filter through the input stage and loads it with both VGAs from
       their own netlists. The bank was resized on it (fixed Q capacitors removed, upper units
       enlarged). A reach bench measures all eight ST codes at the macro's output at the trim's
       27 C and 2.5 V with each corner's process and passives: 7.50 and 7.33 degrees at worst (ss
       with wcs passives), and 8.79 on the filter's own bench.
     - skew_reach (locked, ``signoff/ppf.toml``), skew_reach_macro_low and skew_reach_macro_high
       (``reach``), core skew_reach (locked, ``signoff/core.toml``)
   * - F16
     - The filter, both VGAs and the summing node were joined by ideal wires, so no extracted figure
       held the core's own wiring.
     - blocks release
     - The core is drawn by ``layout/core.tcl`` and extracted as one cell, with 4.4 to 5.2 fF on each
       filter output (design note on the core layout). Every macro bench simulates it. The summing
       tank was retuned for its load (0.285 nH and an rppd shunt, row X8): 219.9 mV at slow_cold and
       225.5 at fast_hot.
     - drc, lvs and skew_reach of ``signoff/core.toml``; amplitude and every other macro row
   * - F17
     - The trim predicted GT with 2.6 % a code where the circuit gives 2.1 %, and GT reached only
       11.8 to 13.4 % with I high.
     - wrong trim code, blocks gt_reach_high
     - The trim reads the GT step at the end code on the side the correction needs and tries the
       next code where more than half a step is left. The I reference equals Q at GT = 8 on the
       resized filter's ratio, and the legs give about 3.3 % a code.
     - ``make test`` (fake rotator at 2.05 % a code and with a bowed DAC), trim_ratio_residual,
       gt_reach_low and gt_reach_high (``rotate``)
   * - F18
     - The VGA's phase follows its unit current, about 0.2 degrees per % of I current, so the final
       GT step turns I after the skew is set.
     - costs the main figure
     - Open. The plan holds the quads' current over GT with a complement current, paid for by a
       leaner input stage, and comes with the model.
     - trim_after and gt_i_phase; trim_after listed in ``signoff/pending``
   * - P5
     - No GT step holds the final step's I phase to 1 degree in the injected trim cases.
     - blocks trim_after
     - Open with F18. The budget adds the skew residual and the GT step's I phase linearly.
     - trim_after, gt_i_phase
   * - P6
     - The supply table undercounted the drawn circuit, and its judged case was over 30 mA.
     - blocks supply on typical parts
     - The table is as drawn, and the supply is judged at every tt sample at its own codes with the
       GT = 15 figure printed beside it.
     - supply_samples, ``supply_gt15_ma`` printed by ``rotate``
   * - P7
     - The CPU budget multiplied one tt run by the number of runs.
     - blocks landing
     - Each bench is budgeted from the clean-clone run's own run folders, over all its corners and
       samples (design note on bench time).
     - the CPU line of ``.ci/run``
   * - P8
     - With the VGAs on either side of the filter, the core's wiring alone could take the amplitude's
       margin.
     - amplitude
     - All four filter outputs leave one end of the filter and run on Metal5 to VGA inputs drawn side
       by side, so no leg crosses the filter. I and Q differ by under 1 fF an output.
     - amplitude at slow_cold on the extracted core, core skew_reach
   * - P9
     - Two lines of the phase budget were understated, so the total passed the stretch row.
     - margin
     - The budget shows 1.55 degrees as drawn and 1.41 with F17 and F18.
     - rms_phase and rms_phase_stretch over the 60 samples
   * - X1
     - Worst-case passives at 85 C (ff or ss transistors): the filter's skew reach falls to 4.3 to
       5.4 degrees against 7, because hot rsil puts the poles below 24 GHz.
     - margin outside the locked corners
     - Not mended yet. With the resized skew bank it is 5.7 to 6.8 degrees on the filter bench and
       5.4 to 6.3 on the drawn core. The trim runs at 27 C, where the reach is not affected.
     - ``make crossed`` (``ppf``, ``core``; design note on crossed corners), listed in
       ``signoff/pending``
   * - X2
     - The same crossings and ss with bcs passives at -20 C: the filter's own ratio rises to 1.12 to
       1.14, so GT reaches only 11 to 13 % above it against 15 %.
     - margin outside the locked corners
     - The GT reference is centred on the filter's own ratio with a larger step, and the GT sweep
       runs at trim conditions. GT now reaches 18 to 22 % below and 25 to 30 % above each
       crossing's own ratio.
     - ``make crossed`` (``rotate``)
   * - X3
     - ff transistors with wcs passives at -20 C and 2.375 V: the VGA follower sinks sit at 0.25 V,
       near their saturation voltage.
     - margin
     - They now sit at 0.285 and 0.272 V against 0.208 V of saturation voltage, 10 mV below
       slow_cold. The follower floor under the LO swing is not run there yet.
     - ``make crossed`` (``opcheck``), listed in ``signoff/pending``
   * - X4
     - An ngspice note about gmin stepping lands inside one of the VGA bench's phasor lines, and the
       bench's reader refuses the line (ss, bcs, 85 C, 2.625 V).
     - a run that gives no figure
     - The deck writes its phasors to a file of their own, which the reader takes. The x6 run
       gave 1.01 degrees.
     - crossed-corner run of ``vga`` (design note on crossed corners), ``vga``
   * - X5
     - ss transistors with bcs passives: the filter's ratio at 27 C is 1.05, the trim steps GT down
       two codes, and the I phase moves by 1.319 degrees against the 1 degree of gt_i_phase.
     - margin outside the locked corners
     - Not mended yet.
     - ``make crossed`` (``rotate``), listed in ``signoff/pending``
   * - X6
     - Slow die at 85 C and 2.375 V: 126.7 mV of output, as Ic / VT fell.
     - blocks amplitude
     - Not mended: tracking tails met it but cost rms_phase at slow_cold (design note on the output
       amplitude at the hot end).
     - amplitude_slow_hot, in ``signoff/pending``
   * - X7
     - The eight-unit GT leg sat in triode: I/Q moved 2.5 % from 27 to 85 C; a slow-die sample read
       2.07 deg.
     - blocks rms_phase_slow_hot
     - Switches 1 um per leg unit (design note on the GT legs in triode).
     - rms_phase_slow_hot (``rotate``)
   * - X8
     - Typical die at 85 C and 2.375 V: 198.1 mV at state 8 (200.0 at the bench's 2 ps).
     - blocks amplitude
     - Summing shunt 8.4 kohm; swing at 1 ps (design note on the typical die at the hot end).
     - amplitude_typical_hot (``swing``)
   * - T1
     - The +6 degree injected cases cannot be made with a cap across the Q branch, which only
       lowers the skew.
     - blocks trim_before
     - Already built that way: the trim bench puts the positive-skew cap across the I branch's
       second-stage capacitors and measures 6.25 degrees in all four cases.
     - trim_skew_injected
   * - T2
     - The search assumes that a higher code lowers the skew. With the bank acting the other way
       it walks to an end code, about 6.5 degrees off.
     - margin
     - A first step that moves the skew away from 90 degrees turns the search round, so it keeps
       the same code as the full sweep. The decoder test compares every thermometer line with its
       expected value, which covers a reversed order in the logic.
     - ``make test`` (trim cases with both signs of step, paths 4 5 3 2 and 4 3 2 1), decoder test
   * - T3
     - GT has 18.2 % of upward reach, and the Q magnitude moving 1 to 3 % a skew step can use it up in the
       plus_minus case.
     - margin
     - Not changed by the search, which keeps the same codes as the sweep. This is the trim_after
       miss already listed.
     - trim_after, listed in ``signoff/pending``
   * - T4
     - The plan's ratio-trim budget line adds 1.3 % and 4.3 % linearly to 5.6 % but states
       0.90 degrees RMS, where 5.6 % gives 1.13.
     - margin
     - The budget is an estimate. The measured figure stands: rms_phase at most 1.73 degrees over
       the 63 runs, above the 1.5 degree stretch row.
     - rms_phase, rms_phase_stretch
   * - T5
     - At the output, the tt skew moves 7.33 degrees up and 6.82 down from ST = 4, and an end code
       that has not passed 90 degrees is logged like one that has.
     - margin
     - The filter's own reach (the locked row) is 7.61 degrees at worst. The trim prints the skew at
       every code it measures and warns at an end code.
     - skew_reach (``signoff/ppf.toml``), the trim's log in every bench
   * - T6
     - The measurement at the kept code is reused as the second measurement, which holds only if an
       AC at a fixed operating point repeats exactly.
     - minor
     - Run once: the GT sweep's values at GT 7 and 8 came out the same to the printed digit from
       fresh runs and from the trim's phasors.
     - rotate, tt, ``signoff sim``
   * - T7
     - The 90 ± 45 degree check must act on the first measurement, and a skew of exactly 90 degrees
       must keep ST = 4.
     - minor
     - Both hold: the check runs on every measurement, and the search does not start at exactly
       90 degrees.
     - ``make test`` (swapped I and Q, skew 0.05 degrees either side of 90)
   * - T8
     - The search is product code with no tests of its own.
     - minor
     - Six fake-rotator cases cover both step signs, an end of range, and 0.05 degrees either side
       of 90, and check the codes measured in order.
     - ``make test`` (trim)
   * - T9
     - The CPU accounting in the plan does not follow the new search.
     - minor
     - The search takes 6 operating points on the typical die where the sweep took 20, and the
       README gives each bench's time.
     - README, bench time table
   * - S1
     - The rows that the specification requires extracted (RMS phase with its mismatch samples,
       RMS gain, output amplitude) are judged on schematics, so wiring between filter, VGAs and
       summing node is never simulated and the 0.30 degree layout budget is never checked.
     - blocks release
     - The core is not drawn yet. Rotate and swing must run with the extracted filter and VGAs
       and the top-level wiring once they exist.
     - listed as open in ``signoff/pending`` (rotate-extracted, swing-extracted)
   * - S2
     - A common-mode oscillation of either follower pair leaves OUTP − OUTN near zero, so a
       differential ring figure passes an oscillating macro.
     - blocks stability
     - ``quiet`` kicks the input differentially and in common mode, the input coil's centre tap
       and the supply that feeds the output coil's centre tap, and holds every follower output's
       single-ended excursion to 1 mV.
     - stability, stability_cm
   * - S3
     - With VCC up and IREF absent the lower-pair base level falls to 0 V while the quad bases sit
       near VCC, so the lower and dummy pairs see about 2 V from collector to emitter.
     - reliability
     - A keeper (a thick-oxide PMOS switch that an IREF detector enables) holds the lower-pair level
       near 1.2 V while IREF is absent and lets go when it arrives. The sink lines and DAC references
       are filtered so that nothing couples a step into the lower-pair bases at IREF turn-on.
     - vce, whose ``headroom`` figure includes a 1 us VCC ramp with IREF at 0 and IREF switched on
       later

The code table and quadrant map, the GT correction's sign, the DAC headroom and the 90 ± 45 degree
window that catches a swapped I and Q were worked through and found sound.

The lesser points of the first cut's review were mended with the findings beside them. The ngspice
driver is bounded by a count of simulator output and by the sign-off's own ``minutes``, not by a
clock. ``quiet`` probes the VGA input followers as well. Every transient figure was run again at
half its step (design note on bench time). The 1.374 V seen on a thin-oxide steering gate at
fast_hot is an edge overshoot of the decoder output, about 32 ps above VDDD + 10 mV, which the
``headroom`` bench reports. The walk is the longest single run, and signoff starts the rotation's
63 runs first, so the walk's length sets the wall time of CI.
