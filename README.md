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

IREF is a 50 µA reference current drawn into the pin. It must be present whenever VCC is up: it
rises with VCC, or steps on within 10 ns after it, and it goes away only with VCC. A reference that
is ramped, held part of the way to 50 µA or switched off while VCC stays up was seen to put more
than 1.5 V on the VGA lower pairs.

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

Every figure below comes from one clean-clone run of `bash .ci/run` (its four `signoff run`s) on
commit 4c5af42, with the core (the filter and both VGAs, drawn as one cell) simulated from its
extracted layout, and the input stage, the output stage, the bias, the coils and the decoder (as
sg13g2 standard-cell transistors where the word changes) from their schematics with estimated wire
loads. "tt" is 2.5 V and 27 C; slow_cold is ss with wcs passives and HBTs at 2.375 V and -20 C;
fast_hot is ff with bcs at 2.625 V and 85 C. The RMS phase row is also judged at 20 fixed-seed
mismatch samples of each corner. Later commits changed documents only.

| Row | Limit | Figure | Run | State |
|---|---|---|---|---|
| RMS phase error after trim | at most 2.0 deg | 1.83 deg (slow_cold, sample 19); 1.25, 1.67 and 0.84 deg nominal at tt, slow_cold and fast_hot | rotate, 3 corners, 20 samples each | met at the three corners and on the slow die at the hot end (row below) |
| RMS gain error | at most 0.8 dB | 0.29 dB (fast_hot) | rotate, 3 corners | met |
| Largest step error | at most 5.6 deg | 1.61 deg (slow_cold) | rotate, 3 corners | met |
| Output amplitude into the mixer quad | at least 200 mV | 227.9 mV at slow_cold, 278.8 at tt, 231.0 at fast_hot | swing, 3 corners | met at the three corners and on the typical die at the hot end, fails on the slow die at the hot end (rows below) |
| Trim: RMS phase before trim | at least 2.5 deg | 3.43 deg | trim, tt | met |
| Trim: RMS phase after trim | at most 2.0 deg | 2.31 deg (plus_minus case) | trim, tt | open |
| Trim: injected gain mismatch | at least 12 % | 12.49 % | trim, tt | met |
| Trim: injected skew | at least 6 deg | 6.25 deg | trim, tt | met |
| Supply current at the macro's pins | at most 30 mA | 28.62 mA | supply, tt | met |
| Largest HBT Vce | at most 1.5 V | 1.4700 V (slow_cold, 85 C, 2.625 V) | headroom, 3 corners at both supply and temperature ends, IREF 50 µA, with VCC or stepped on after it | met |
| Ringing 3 to 4 ns after a kick | at most 1 mV | 0.0003 mV | quiet, 3 corners | met |
| Whole circuit at typical, RMS phase | at most 2.0 deg | 1.30 deg (0.75 deg between transient and AC phase) | walk, tt | met |
| Whole circuit, largest step error | at most 5.6 deg | 1.60 deg (slow_cold) | walk, 3 corners | met |
| Filter skew reach, drawn | at least 7 deg | 8.79 deg (fast_hot) | ppf in `signoff/ppf.toml`, extracted, driven by the input stage and loaded by both VGAs | met |
| VGA pair step error, drawn | at most 5.6 deg | 1.02 deg (slow_cold) | vga in `signoff/vga.toml`, extracted | met |
| Core skew reach at the summing output, drawn | at least 7 deg | 8.25 deg (fast_hot) | core in `signoff/core.toml`, core extracted | met |
| Model phase against transistors | at most 1.5 deg | not built | | open |
| Logic bench and flow | | not built | | open |
| Stretch: RMS phase | at most 1.5 deg | 1.83 deg over the samples (18 of 60 above 1.5), 1.67 nominal | rotate | printed |
| Stretch: second harmonic | at most -30 dBc | -67.6 dBc | swing | printed |

The project's own rows, from the same run:

| Row | Limit | Figure | Run | State |
|---|---|---|---|---|
| Skew reach below and above ST = 4, filter bench | at least 7 deg each | 9.59 and 9.58 deg at worst | ppf, 3 corners | met |
| Skew reach at the macro's output, at 27 C and 2.5 V | at least 7 deg each | 7.50 and 7.33 deg (ss with wcs passives) | reach, 3 corners | met |
| Largest skew step over the mean step | at most 1.5 | 1.32 | ppf, 3 corners | met |
| Filter I/Q ratio drift from 27 C | at most 1.5 % | 3.22 % (fast_hot) | ppf, 3 corners | open (no plain rsil and cap_cmim filter meets it) |
| Filter skew drift from 27 C | at most 1 deg | 0.08 deg | ppf, 3 corners | met |
| DAC node at the state-4 operating point | at least 0.3 V | 0.419 V | opcheck, 3 corners | met |
| I phase moved by the final GT step | at most 1 deg | 0.740 deg at slow_cold (0 at tt, 0.595 at fast_hot) | rotate, 3 corners | met |
| GT reach with I low about the corner's own ratio | at least 15 % | 17.7 % (tt) | rotate, 3 corners | met |
| GT reach with I high about the corner's own ratio | at least 15 % | 28.6 % (fast_hot) | rotate, 3 corners | met |
| I/Q ratio left after the trim, in GT steps | at most 0.5 | 0.496 (fast_hot; trimmed GT 8, 7 and 7 at tt, slow_cold and fast_hot, step 3.24 to 3.38 % a code) | rotate, 3 corners | met |
| Supply current at every tt sample's own trim codes | at most 30 mA | 30.09 mA (sample 8, GT 10; 27.41 to 30.09 over the 20 samples, 28.62 nominal, 29.48 nominal at GT = 15) | rotate, tt, 20 samples | open |
| Output amplitude, slow process and passives at 85 C and 2.375 V | at least 200 mV | 132.4 mV (state 24, 24.25 GHz) | swing, slow_cold's process and passives | open: the amplitude fails on the slow die at the hot end, and was also seen to fail at 27 C and 2.375 V |
| Output amplitude, typical process and passives at 85 C and 2.375 V | at least 200 mV | 209.1 mV (state 8, 24.0 GHz) | swing, tt's process and passives | met |
| RMS phase, slow process and passives at 85 C and 2.375 V | at most 2.0 deg | 1.84 deg (sample 8 of 8); 1.56 deg on the nominal die (`signoff sim`) | rotate, slow_cold's process and passives, 8 samples | met |
| Smallest follower current over the LO cycle | at least 0.2 of its mean | 0.208 (tt, input stage) | swing, 3 corners | met |
| The same in the walk | at least 0.2 | 0.208 (tt, input stage) | walk, 3 corners | met |
| Single-ended follower ringing after a kick | at most 1 mV | 0.19 mV | quiet, 3 corners | met |

Rows that are not met, and every part that is not built yet, stand in `signoff/pending`, which CI
prints first. The crossed corners (transistor and passive corners paired the other way, and both
temperature ends at both supply ends) are run outside CI by `make crossed`, which writes
`build/crossed/table.md`; the design note on crossed corners gives the figures and what failed
there. Both planted faults are caught in the same run: a reference diode drawn at a tenth of its
width fails the supply row, and crossed stage-1 taps in the filter's layout script fail LVS.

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
on this circuit, so it only cost time), every Tcl bench uses KLU with a Sparse retry for an
operating point that KLU misses (of the plain decks, those of the VGA and the core use KLU, and those of
the filter and the operating-point check Sparse, with no retry), and the 24 GHz transients use the trapezoidal rule at a 2 ps maximum step
(1 ps in the swing bench, whose amplitude moved by 0.5 % at 2 ps, and 10 ps in the quiet bench, whose LO is off). The walk, the quiet and supply benches and the
headroom's LO run loosen the error control from reltol 1e-4 to 1e-3, where their figures were shown
to move by less than a tenth of their margins (the design notes give the checks).

Wherever the phase word is held through an analysis (rotate, trim, swing, quiet, and the trim and AC
table of every other bench), the decoder's 25 output lines are driven from its truth table instead of
its transistors. `make` writes the table from the RTL with Icarus (`flow/decoder_truth.sv`, output
`build/decoder/truth.txt`), and each bench writes a copy of `picvex` with the decoder instance
replaced by one source and resistor a line. The walk's transient, the headroom's LO run and supply
ramps, and the supply bench keep the decoder's transistors. One rotate run at tt both ways read
phases within 0.0011 degrees and gains within 0.0004 dB in every state (design note on bench time).

The run of the results above (commit 4c5af42) printed, as the last two lines of `.ci/run`:

```
CI CPU time: 8413 s (user and system, this script and its children)
CI wall time: 1439 s
```

That is on this 8-core machine, with up to eight runs side by side and nothing else running. Each
bench's share, read from the times of its run folders (wall time while the cores were shared, so an
upper bound on each run's CPU time), against the clean-clone run of commit 5f84229, which took
19,457 CPU s and 3,567 s of wall time while a `make crossed` run shared the machine for its first
51 minutes:

| Bench | Runs in a sign-off | Seconds a run | Sum | Sum in the run of commit 5f84229 |
|---|---|---|---|---|
| rotate | 71 | 23 to 61 | 2,558 | 7,641 |
| headroom | 12 | 173 to 351 | 2,426 | 6,424 |
| walk | 3 | 436 to 478 | 1,357 | 3,156 |
| swing | 5 (4 then), 1 ps (2 ps then) | 193 to 212 | 1,022 | 1,757 |
| trim | 1 | 259 | 259 | 763 |
| quiet | 3 | 40 to 45 | 127 | 375 |
| supply | 1 | 118 | 118 | 273 |
| ppf, opcheck, reach | 3 each | 12 to 17, 3 to 4, 11 to 12 | 87 | 231 |
| ppf, vga and core in their own configurations | 3 each | | 141 (the three spec checks) | 323 |
| planted faults | 2 | | 115 | 229 |

The same benches on much the same circuit took 2.3 times the CPU time in the run of commit 5f84229,
so one sign-off's CPU time moves with the load and the machine, by more than the change of any
bench. This run is under the 10,000 CPU seconds that a 2-core machine finishes within CI's 120
minutes, and under the 9,000 that leave room for the model and the flow. The truth-table lines took
one sign-off from 15,126 to 9,718 CPU seconds in the runs of that time; the headroom's LO run and
supply ramps and the walk's transient keep the decoder's transistors and are about half of what is
left. The design note on bench time gives what was measured and tried.

The clean-clone run of commit 754f676, whose one change to the circuit is a substrate tie in the
VGA's layout, printed on another 8-core machine with nothing else running:

```
CI CPU time: 10929 s (user and system, this script and its children)
CI wall time: 1898 s
```

Each bench's runs took 1.15 to 1.4 times as long as in the run of commit 4c5af42, and the trim run
alone took 294 s there against 299 s in that CI, so one sign-off is above the 10,000 CPU seconds on
that machine; `ci-cpu-time` in `signoff/pending` holds the figures.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells (inbuf, ppf, vga, vga_unit, outbuf, bias), the estimated wire loads of the cells that are not drawn, the coil symbol |
| `layout/` | the Magic scripts of the filter, the VGA and the core, and the script that adds the resistor marks that Magic leaves out of the GDS |
| `spice/` | the top level `picvex`, the core (`core`, the filter and both VGAs as one cell) and the lumped coil model |
| `rtl/`, `flow/`, `mk/` | the decoder, its Yosys synthesis and the SPICE netlist writer |
| `tcl/` | the ngspice driver, the phasor measurement, the waveform and list measurements, and the production trim procedure |
| `benches/` | ngspice decks and Tcl command benches |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/cases/` | the decoder, trim, measurement and VGA-reader tests |
| `tests/faults/` | the planted faults, as patches |
| `doc/` | the design review table, the design notes and the layout pictures |
| `tools/` | set-up, the layout pictures and the crossed-corner runs (`make crossed`) |
