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

RESULTS_TABLE

Rows that are not met, and every part that is not built yet, stand in `signoff/pending`, which CI
prints first.

## Running it

The project needs the `signoff` command, the project's sign-off tool, which comes with the machine
(with ngspice, xschem, Yosys, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`). Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is on the pending list.

| Command | What it does |
|---|---|
| `make table` | Sets up, builds the netlists and the decoder, trims at tt and prints the 32-state phase and gain table at 24.125 GHz with the RMS figures over 24.0, 24.125 and 24.25 GHz |
| `make check` | Sets up, runs the decoder and trim tests, then `signoff run signoff/picvex.toml`; `.ci/run` calls it |

`make setup` installs the Debian packages that the scripts use (tcllib) and checks the tools that
come with the machine. One bench at one corner runs with
`signoff sim signoff/picvex.toml BENCH --corner tt`.

BENCH_TIMES

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells (inbuf, ppf, vga, outbuf, bias), their estimated wire loads, the coil symbol |
| `spice/` | the top level `picvex` and the lumped coil model |
| `rtl/`, `flow/`, `mk/` | the decoder, its Yosys synthesis and the SPICE netlist writer |
| `tcl/` | the ngspice driver, the phasor measurement and the production trim procedure |
| `benches/` | ngspice decks and Tcl command benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/cases/` | the decoder and trim tests |
| `doc/` | the design review table and design notes |
| `tools/` | set-up, and the script that placed the first cut of each leaf schematic |

The first cut of each leaf schematic was placed by a script from a device list, with every pin
joined by a net label (`tools/place_schematic.py` for inbuf, vga, outbuf and bias). The `.sch` files
are the sources from then on and are edited directly.
