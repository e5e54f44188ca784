# Picvex

Picvex is a 5-bit LO-path vector-sum phase shifter for one element of a 24 GHz phased-array
transmitter. It is a hard macro in IHP SG13G2 built on the npn13G2 HBT. The LO is amplified, split
into I and Q by a two-stage RC polyphase filter, and weighted by two Gilbert-cell VGAs whose outputs
add in one shared load. State k of the phase word P rotates the LO by k × 11.25 degrees.

Each VGA is built from 15 identical unit cells (weights 1, 2, 4 and 8 are 1, 2, 4 and 8 units).
Every unit has its own lower pair, upper quad, dummy pair with cascode and unit current source, and
an off unit steers its current into its own dummy pair. An on unit therefore always runs at one
current density, and the VGA's input and the supply see the same load in every state, so the
rotator's phase does not move with its code. While VDDD is absent, a sign hold in each VGA steers
the sign tail through the common quad-base resistor, so the lower pairs never see the quad bases at
VCC when the logic supply arrives after VCC (design note on the sign hold). Two trims correct what the filter and the DACs get
wrong: GT (4 bits) sets the I/Q gain ratio on the DAC references and ST (3 bits) the filter skew
through a graded bank of seven units that the logic switches in thermometer order.

```
            VCC 2.5 V                                                       VDDD 1.2 V
LOP,LON --> inbuf --> ppf --+-- I --> vga (I) --+                               |
  100 ohm   CE pair   2 RC  |                   +--> outbuf --> OUTP,OUTN --> mixer quad
  source    + coil    stages+-- Q --> vga (Q) --+    coil load
            + EF      skew bank     followers, AC coupling,   + EF
                      SK[6:0]       15 unit cells
IREF -----> bias ---- sink lines, DAC references (GT[3:0] on I), levels, keeper
P[4:0], ST[2:0] --> decoder -- I and Q magnitudes and complements, signs, skew thermometer
```

The filter and the VGA are drawn by one Magic script each (`layout/ppf.tcl`, `layout/vga.tcl`)
and pass DRC and LVS in their own configurations. A third script (`layout/core.tcl`) places the
filter and the VGA cell twice, mirrored about the filter, as one cell, the core, and wires it; the
core passes DRC and LVS in `signoff/core.toml`, and every macro bench simulates its extracted
netlist (design note on the core layout). The coils, the input stage, the output stage and the
bias stay schematic.

| Filter | VGA | Core |
|---|---|---|
| ![filter layout](doc/ppf_layout.png) | ![VGA layout](doc/vga_layout.png) | ![core layout](doc/core_layout.png) |

The pictures are generated from the layouts by `make pictures` (`tools/layout_png.py`).

## Results

Every figure below comes from one clean-clone run of `bash .ci/run` (its three `signoff run`s) on
this code, before these documents were brought to its results, with the filter and both VGAs simulated from their extracted layouts and the input stage, the output
stage, the bias, the coils and the decoder (as sg13g2 standard-cell transistors) from their
schematics with estimated wire loads. "tt" is 2.5 V and 27 C; slow_cold is ss with wcs passives and
HBTs at 2.375 V and -20 C; fast_hot is ff with bcs at 2.625 V and 85 C. The RMS phase row is also
judged at 20 fixed-seed mismatch samples of each corner.

| Row | Limit | Figure | Run | State |
|---|---|---|---|---|
| RMS phase error after trim | at most 2.0 deg | 1.67 deg (slow_cold, sample 2); 1.18, 1.39 and 0.73 deg nominal at tt, slow_cold and fast_hot | rotate, 3 corners, 20 samples each | met |
| RMS gain error | at most 0.8 dB | 0.30 dB | rotate, 3 corners | met |
| Largest step error | at most 5.6 deg | 1.92 deg (slow_cold, sample 5) | rotate, 3 corners | met |
| Output amplitude into the mixer quad | at least 200 mV | 214 mV at slow_cold, 278 at tt, 256 at fast_hot | swing, 3 corners | met |
| Trim: RMS phase before trim | at least 2.5 deg | 3.40 deg | trim, tt | met |
| Trim: RMS phase after trim | at most 2.0 deg | 2.32 deg (plus_minus case; the others 1.20 to 1.37) | trim, tt | open |
| Trim: injected gain mismatch | at least 12 % | 12.50 % | trim, tt | met |
| Trim: injected skew | at least 6 deg | 6.25 deg | trim, tt | met |
| Supply current at the macro's pins | at most 30 mA | 29.60 mA | supply, tt | met |
| Largest HBT Vce | at most 1.5 V | 1.4523 V (slow_cold, 85 C, 2.625 V, 20 ns VCC ramp with IREF after it); 1.4112 V at fast_hot, 85 C, 2.625 V | headroom, 3 corners at both supply and temperature ends | met |
| Ringing 3 to 4 ns after a kick | at most 1 mV | 0.0003 mV | quiet, 3 corners | met |
| Whole circuit at typical, RMS phase | at most 2.0 deg | 1.28 deg (0.71 deg between transient and AC phase) | walk, tt | met |
| Whole circuit, largest step error | at most 5.6 deg | 1.42 deg at tt, 1.39 at slow_cold, 1.31 at fast_hot | walk, 3 corners | met |
| Filter skew reach, drawn | at least 7 deg | 7.61 deg (slow_cold) | ppf in `signoff/ppf.toml`, extracted | met |
| VGA pair step error, drawn | at most 5.6 deg | 1.34 deg (slow_cold) | vga in `signoff/vga.toml`, extracted | met |
| Model phase against transistors | at most 1.5 deg | not built | | open |
| Logic bench and flow | | not built | | open |
| Stretch: RMS phase | at most 1.5 deg | 1.67 deg over the samples (9 of 60 samples above 1.5), 1.39 nominal | rotate | printed |
| Stretch: second harmonic | at most -30 dBc | -69.9 dBc | swing | printed |

The project's own rows, from the same run:

| Row | Limit | Figure | Run | State |
|---|---|---|---|---|
| Skew reach below and above ST = 4 | at least 7 deg each | 7.61 and 7.69 deg at worst | ppf, 3 corners | met |
| Largest skew step over the mean step | at most 1.5 | 1.20 | ppf, 3 corners | met |
| Filter I/Q ratio drift from 27 C | at most 1.5 % | 2.21 % (slow_cold) | ppf, 3 corners | open (no plain rsil and cap_cmim filter meets it) |
| Filter skew drift from 27 C | at most 1 deg | 0.14 deg | ppf, 3 corners | met |
| DAC node at the state-4 operating point | at least 0.3 V | 0.45 V | opcheck, 3 corners | met |
| I phase moved by the final GT step | at most 1 deg | 1.41 deg at slow_cold (0.35 at tt, 0.69 at fast_hot) | rotate, 3 corners | open |
| GT reach with I low about the corner's own ratio | at least 15 % | 15.4 % (tt) | rotate, 3 corners | met |
| GT reach with I high about the corner's own ratio | at least 15 % | 11.8 % (slow_cold), 13.4 % (fast_hot) | rotate, 3 corners | open |
| Smallest follower current over the LO cycle | at least 0.2 of its mean | 0.201 (tt, input stage) | swing, 3 corners | met |
| The same in the walk | at least 0.2 | 0.202 (tt, input stage) | walk, 3 corners | met |
| Single-ended follower ringing after a kick | at most 1 mV | 0.19 mV | quiet, 3 corners | met |

A newer project row, supply_samples, judges the supply current at every tt mismatch sample at its
own trim codes (operating points with the decoder's lines held, plus the LO's share from a 1 ns
transient, in each rotate run). It was run after the clean-clone run above: 26.51 to 31.67 mA over
the 20 tt samples, 10 above the 30 mA limit, and 29.60 mA on the nominal die (30.30 at GT = 15;
rotate, tt, `signoff sim --samples 20`). It is open.

Rows that are not met, and every part that is not built yet, stand in `signoff/pending`, which CI
prints first. The crossed corners (transistor and passive corners paired the other way, and both
temperature ends at both supply ends) are run outside CI by `make crossed`, which writes
`build/crossed/table.md`; the design note on crossed corners gives the figures and what failed there. Both planted faults are caught in the same run: a
reference diode drawn at a tenth of its width fails the supply row, and crossed stage-1 taps in the
filter's layout script fail LVS.

## Running it

The project needs the `signoff` command, the project's sign-off tool, which comes with the machine
(with ngspice, xschem, Magic, KLayout, Yosys, Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
every miss stands on the pending list.

| Command | What it does |
|---|---|
| `make table` | Sets up, builds the netlists, the layouts and the decoder, trims the nominal circuit (no mismatch samples) at tt and prints the 32-state phase and gain table at 24.125 GHz with the RMS figures over 24.0, 24.125 and 24.25 GHz and the GT sweep |
| `make check` | Sets up, runs the decoder's RTL test and the proof that its cells equal the RTL, the trim, measurement and VGA-reader tests, then `signoff run` on `signoff/ppf.toml`, `signoff/vga.toml`, `signoff/core.toml` and `signoff/picvex.toml`; `.ci/run` calls it |

`make setup` installs the Debian packages that the scripts use (tcllib) and checks the tools that
come with the machine. One bench at one corner runs with
`signoff sim signoff/picvex.toml BENCH --corner tt --samples 0`.

Every bench that simulates the macro trims it first at 27 C and 2.5 V, as production does, and then
runs at its corner with the trimmed codes. The trim (`tcl/trim.tcl`) measures the I-only and Q-only
phasors at GT = 8 and ST = 4, steps ST towards 90 degrees of skew until the skew has passed it and
keeps the nearest code, then measures I once more at GT = 0 or 15 (the side that the correction
needs) and sets GT from the ratio at the kept code and the GT step that the circuit showed, trying
the next code where more than half a step is left. The phase word and the trim codes are set with
`alter` on their fixture sources, operating points go straight to gmin stepping (plain Newton never converged
on this circuit, so it only cost time), every deck uses KLU with a Sparse retry for an operating
point that KLU misses, and the 24 GHz transients use the trapezoidal rule at a 2 ps maximum step
(10 ps in the quiet bench, whose LO is off). The walk, the quiet and supply benches and the
headroom's LO run loosen the error control from reltol 1e-4 to 1e-3, where their figures were shown
to move by less than a tenth of their margins (the design notes give the checks).

Wherever the phase word is held through an analysis (rotate, trim, swing, quiet, and the trim and AC
table of every other bench), the decoder's 25 output lines are driven from its truth table instead of
its transistors. `make` writes the table from the RTL with Icarus (`flow/decoder_truth.sv`, output
`build/decoder/truth.txt`), and each bench writes a copy of `picvex` with the decoder instance
replaced by one source and resistor a line. The walk's transient, the headroom's LO run and supply
ramps, and the supply bench keep the decoder's transistors. One rotate run at tt both ways read
phases within 0.0011 degrees and gains within 0.0004 dB in every state (design note on bench time).

| Bench | Runs in a sign-off | Seconds a run, first cut | Seconds a run, drawn core before the cuts | Seconds a run, now | Sum now | CPU s a run alone, truth-table lines |
|---|---|---|---|---|---|---|
| rotate | 63 | 109 | 146 | 66 to 136, median 90 | 5,832 | 51 at tt with the supply share, 30 at the other corners |
| headroom | 12 | 275 | 455 | 258 to 406, median 304 | 3,804 | 286 (tt), 295 (fast_hot), both at 2.625 V and 85 C |
| walk | 3 | 2,100 | about 1,900 | 848 to 932 | 2,638 | 672, 658, 579 |
| swing | 3 | 500 | 524 | 403 to 439 | 1,250 | 215 (tt), 212 |
| trim | 1 | 1,150 | 685 | 588 | 588 | 183 |
| quiet | 3 | 370 | 532 | 107 to 137 | 373 | 79 (tt), 60 |
| supply | 1 | 149 | 398 | 186 | 186 | 170 |
| ppf, opcheck | 3 each | about 1 | 2 and 8 | 2 and 5 to 8 | 25 | |
| vga (`signoff/vga.toml`) | 3 | | 94 | 58 to 81 | 216 | |

"Now" is the wall time of each run folder in the clean-clone run above, read from the folders'
times, while eight or more runs shared the 8 cores, so it is an upper bound on each run's CPU time;
the planted faults took another 184 s. That CI run reported 15,126 CPU seconds (user and system,
`.ci/run` and its children) and 2,685 s of wall time on 8 cores, against 19,011 s and 3,500 s in
the clean-clone run before this round, 24,348 s and 4,563 s for the drawn core before any cuts (the
column before it) and 24,700 s for the first cut (its CI run's CPU time divided by the number of
runs). This round's cuts were one X4 inverter on each DAC line in place of a two-stage buffer, which
took an operating point from 253 to 208 Newton iterations on average; reltol 1e-3 in the walk, the
quiet and supply benches and the headroom's LO run; a 2 ps step cap in the walk; and a 2 ns retry
before the 0.5 ns one for a headroom ramp that stops at a step too small (design note on bench
time). This is still far above the 10,000 CPU seconds that a 2-core machine finishes within CI's
120 minutes. The PSP MOS models dominate every operating point and time step, every operating point
starts from zero because ngspice restarts the junctions for each AC analysis, and the decoder sets
its iteration count. It stands in the pending list (ci-cpu-time). A second clean-clone run, of the
commit that only added these documents and comments, printed the same figures and took 14,552 CPU s
and 2,537 s of wall time, so repeats of the same sign-off spread by about 4 %.

The last column is this round's, measured after the decoder's lines moved to the truth table: CPU
seconds of one `signoff sim` run with `--samples 0` (rotate at tt with `--samples 20`, 1,074 s for
21 runs), at most two runs at a time, with the same figures as the clean-clone run above. Not
measured in a clean-clone run yet. The design note on bench time estimates about 12,000 CI seconds
from it, still above the 9,000 aimed at.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells (inbuf, ppf, vga, vga_unit, outbuf, bias), the estimated wire loads of the cells that are not drawn, the coil symbol |
| `layout/` | the Magic scripts of the filter, the VGA and the core, and the script that adds the resistor marks that Magic leaves out of the GDS |
| `spice/` | the top level `picvex` and the lumped coil model |
| `rtl/`, `flow/`, `mk/` | the decoder, its Yosys synthesis and the SPICE netlist writer |
| `tcl/` | the ngspice driver, the phasor measurement, the waveform and list measurements, and the production trim procedure |
| `benches/` | ngspice decks and Tcl command benches |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/cases/` | the decoder, trim, measurement and VGA-reader tests |
| `tests/faults/` | the planted faults, as patches |
| `doc/` | the design review table, the design notes and the layout pictures |
| `tools/` | set-up and the layout pictures |
