Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
specification. A second reading of the plan added cases S1 to S3. The first cut (every block as
transistors, the decoder as standard-cell transistors, the trim procedure and its benches) was then
read as a design review reads it, from its netlists, benches, design notes and one clean-clone CI
run, which added F1 to F12. The revised plan (filter in rsil and cap_cmim with a graded skew bank,
the trim in the specified order, the CPU budget) was read once more against ideal nodal solves of the
filter, which added P1 to P4. Each line gives the failing case, how much it matters, what was changed
and the run that now covers it.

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
