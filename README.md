# Picvex

Picvex is a 5-bit LO-path vector-sum phase shifter for one element of a 24 GHz phased-array
transmitter. It is a hard macro in IHP SG13G2 built on the npn13G2 HBT. The LO is amplified, split
into I and Q by a two-stage RC polyphase filter, and weighted by two Gilbert-cell VGAs whose outputs
add in one shared load. State k of the phase word P rotates the LO by k × 11.25 degrees. Each VGA is
cut into binary slices that always run at one current density, and an off slice steers its current
into the VGA's dummy pair, so the rotator's phase does not move with its code. Two trims correct what
the filter and the DACs get wrong: GT (4 bits) sets the I/Q gain ratio and ST (3 bits) the filter skew.

```
            VCC 2.5 V                                                       VDDD 1.2 V
LOP,LON --> inbuf --> ppf --+-- I --> vga (I) --+                               |
  100 ohm   CE pair   2 RC  |                   +--> outbuf --> OUTP,OUTN --> mixer quad
  source    + coil    stages+-- Q --> vga (Q) --+    coil load
            + EF      ST[2:0]       followers, AC coupling,   + EF
                      skew bank     4 slices, dummy pair
IREF -----> bias ---- sink lines, DAC references (GT[3:0] on I), levels, keeper
P[4:0] ---> decoder - I and Q magnitudes and complements, I and Q signs
```

## Results

Every figure is from the schematic (leaf cells from xschem with estimated wire loads, the decoder
as sg13g2 standard-cell transistors), simulated in ngspice through `signoff`. Nothing is drawn or
extracted yet. "tt" is 2.5 V and 27 C; "all corners" adds slow_cold (ss, wcs, 2.375 V, -20 C) and
fast_hot (ff, bcs, 2.625 V, 85 C); "20 samples" are the fixed-seed mismatch samples of a corner.

The figures come from one run of `bash .ci/run` in a clean clone of this code (its
`signoff run signoff/picvex.toml`, 41 minutes on 8 cores). A row without samples is judged on the
three corners; the worst over the mismatch samples is given where it differs.

| Row | Limit | Figure | Run | State |
|---|---|---|---|---|
| RMS phase error after trim | at most 2.0 deg | 1.45 deg (fast_hot sample 7); 1.12, 1.08 and 1.22 deg at tt, slow_cold and fast_hot | rotate, all corners, 20 samples each | open: fast_hot sample 19 reaches no operating point at one state |
| RMS gain error | at most 0.8 dB | 0.33 dB (0.38 over the samples) | rotate, all corners | met |
| Largest step error | at most 5.6 deg | 2.08 deg (2.70 over the samples) | rotate, all corners | met |
| Output amplitude into the mixer quad | at least 200 mV | 182 mV at slow_cold, 261 at tt, 343 at fast_hot | swing, all corners | open |
| Trim: RMS phase before trim | at least 2.5 deg | 3.45 deg | trim, tt | met |
| Trim: RMS phase after trim | at most 2.0 deg | 1.33 deg | trim, tt | met |
| Trim: injected gain mismatch | at least 12 % | 12.4 % | trim, tt | met |
| Trim: injected skew | at least 6 deg | 6.25 deg | trim, tt | met |
| Supply current | at most 30 mA | 27.9 mA | supply, tt | met |
| Largest HBT Vce | at most 1.5 V | 1.481 V (slow_cold, 85 C, 2.625 V) | headroom, all corners at both supply and temperature ends | met |
| Ringing 3 to 4 ns after a kick | at most 1 mV | 0.0005 mV | quiet, all corners | met |
| Whole circuit at typical, RMS phase | at most 2.0 deg | 1.64 deg | walk, tt | met |
| Whole circuit, largest step error | at most 5.6 deg | 3.85 deg (fast_hot) | walk, all corners | met |
| Model phase against transistors | at most 1.5 deg | not built | | open |
| Logic bench and flow | | not built | | open |
| Stretch: RMS phase | at most 1.5 deg | 1.45 deg over the 62 runs that converged | rotate | printed |
| Stretch: second harmonic | at most -30 dBc | -72.0 dBc | swing | printed |

The project adds rows of its own, all met in the same run:

| Row | Limit | Figure | Run |
|---|---|---|---|
| Skew trim reach below and above ST = 4 | at least 7 deg each | 18.9 and 7.86 deg | ppf, all corners |
| Filter I/Q ratio drift from 27 C | at most 1.5 % | 0.22 % | ppf, all corners |
| Filter skew drift from 27 C | at most 1 deg | 0.15 deg | ppf, all corners |
| DAC node at the state-4 operating point | at least 0.3 V | 0.45 V | opcheck, all corners |
| Single-ended follower ringing after a kick | at most 1 mV | 0.013 mV | quiet, all corners |

The walk also prints how far each word's transient phase lies from its AC phase once the mean offset
is removed: 2.30 deg at tt, 1.04 at slow_cold and 3.93 at fast_hot, against a budget of 1 deg (see
the design notes).

Rows that are not met, and every part that is not built yet, stand in `signoff/pending`, which CI
prints first.

## Running it

The project needs the `signoff` command, the project's sign-off tool, which comes with the machine
(with ngspice, xschem, Yosys, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`). Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is on the pending list.

| Command | What it does |
|---|---|
| `make table` | Sets up, builds the netlists and the decoder, trims the nominal circuit (no mismatch samples) at tt and prints the 32-state phase and gain table at 24.125 GHz with the RMS figures over 24.0, 24.125 and 24.25 GHz and the GT sweep |
| `make check` | Sets up, runs the decoder, trim and measurement tests, then `signoff run signoff/picvex.toml`; `.ci/run` calls it |

`make setup` installs the Debian packages that the scripts use (tcllib) and checks the tools that
come with the machine. One bench at one corner runs with
`signoff sim signoff/picvex.toml BENCH --corner tt`.

Every bench that simulates the macro trims it first at 27 C and 2.5 V, as production does, and then
runs at its corner with the trimmed codes. The phase word and the trim codes are set with `alter` on
their fixture sources, every deck uses KLU with a Sparse retry for an operating point that KLU misses,
and the 24 GHz transients use the trapezoidal rule at a 2 ps maximum step, 1 ps in the walk (the
design notes give the half-step checks).

| Bench | Runs in a sign-off | CPU s a run, first cut | CPU s a run, now | Measured on |
|---|---|---|---|---|
| rotate | 63 | 109 | 27 to 44 | tt, `signoff sim` |
| trim | 1 | 1,150 | 264 | tt |
| swing | 3 | 500 | 155 to 170 | every corner |
| walk | 3 | 2,100 | 488 to 636 | every corner |
| headroom | 12 | 275 | 95 to 140 | every corner and point |
| supply | 1 | 149 (wall) | 116 | tt |
| quiet | 3 | 370 | 134 to 140 | every corner |
| ppf, opcheck | 3 each | about 1 | about 1 | |

The first cut's figures come from its clean-clone CI run (24,700 CPU seconds in all) divided by the
number of runs, except rotate, which was timed again with `signoff sim`. The present benches add up
to about 6,300 CPU seconds for one sign-off, from `signoff sim` runs of each bench at every corner.
`.ci/run` prints its own CPU time (user and system, children included) and its wall time at the end.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells (inbuf, ppf, vga, outbuf, bias), their estimated wire loads, the coil symbol |
| `spice/` | the top level `picvex` and the lumped coil model |
| `rtl/`, `flow/`, `mk/` | the decoder, its Yosys synthesis and the SPICE netlist writer |
| `tcl/` | the ngspice driver, the phasor measurement, the waveform and list measurements, and the production trim procedure |
| `benches/` | ngspice decks and Tcl command benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/cases/` | the decoder, trim and measurement tests |
| `doc/` | the design review table and design notes |
| `tools/` | set-up, and the script that placed the first cut of each leaf schematic |

The first cut of each leaf schematic was placed by a script from a device list, with every pin
joined by a net label (`tools/place_schematic.py` for inbuf, vga, outbuf and bias). The `.sch` files
are the sources from then on and are edited directly.
