# Picvex

Picvex is a 5-bit LO-path vector-sum phase shifter for one element of a 24 GHz phased-array
transmitter. It is a hard macro in IHP SG13G2 built on the npn13G2 HBT. The LO is amplified, split
into I and Q by a two-stage RC polyphase filter, and weighted by two Gilbert-cell VGAs whose outputs
add in one shared load. State k of the phase word P rotates the LO by k × 11.25 degrees.

Each VGA is built from 15 identical unit cells (weights 1, 2, 4 and 8 are 1, 2, 4 and 8 units).
Every unit has its own lower pair, upper quad, dummy pair with cascode and unit current source, and
an off unit steers its current into its own dummy pair. An on unit therefore always runs at one
current density, and the VGA's input and the supply see the same load in every state, so the
rotator's phase does not move with its code. Two trims correct what the filter and the DACs get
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

The filter and the VGA are drawn by one Magic script each (`layout/ppf.tcl`, `layout/vga.tcl`),
pass DRC and LVS in their own configurations, and are simulated from their extracted netlists
everywhere. The coils, the input stage, the output stage and the bias stay schematic.

| Filter | VGA |
|---|---|
| ![filter layout](doc/ppf_layout.png) | ![VGA layout](doc/vga_layout.png) |

## Results

RESULTS_TABLE

## Running it

The project needs the `signoff` command, the project's sign-off tool, which comes with the machine
(with ngspice, xschem, Magic, KLayout, Yosys, Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
every miss stands on the pending list.

| Command | What it does |
|---|---|
| `make table` | Sets up, builds the netlists, the layouts and the decoder, trims the nominal circuit (no mismatch samples) at tt and prints the 32-state phase and gain table at 24.125 GHz with the RMS figures over 24.0, 24.125 and 24.25 GHz and the GT sweep |
| `make check` | Sets up, runs the decoder, trim, measurement and VGA-reader tests, then `signoff run` on `signoff/ppf.toml`, `signoff/vga.toml` and `signoff/picvex.toml`; `.ci/run` calls it |

`make setup` installs the Debian packages that the scripts use (tcllib) and checks the tools that
come with the machine. One bench at one corner runs with
`signoff sim signoff/picvex.toml BENCH --corner tt --samples 0`.

Every bench that simulates the macro trims it first at 27 C and 2.5 V, as production does, and then
runs at its corner with the trimmed codes. The phase word and the trim codes are set with `alter` on
their fixture sources, operating points go straight to gmin stepping (plain Newton never converged
on this circuit, so it only cost time), every deck uses KLU with a Sparse retry for an operating
point that KLU misses, and the 24 GHz transients use the trapezoidal rule at a 2 ps maximum step,
1 ps in the walk (the design notes give the half-step checks).

CPU_TABLE

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells (inbuf, ppf, vga, vga_unit, outbuf, bias), the estimated wire loads of the cells that are not drawn, the coil symbol |
| `layout/` | the Magic scripts of the filter and the VGA, and the script that adds the resistor marks that Magic leaves out of the GDS |
| `spice/` | the top level `picvex` and the lumped coil model |
| `rtl/`, `flow/`, `mk/` | the decoder, its Yosys synthesis and the SPICE netlist writer |
| `tcl/` | the ngspice driver, the phasor measurement, the waveform and list measurements, and the production trim procedure |
| `benches/` | ngspice decks and Tcl command benches |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/cases/` | the decoder, trim, measurement and VGA-reader tests |
| `tests/faults/` | the planted faults, as patches |
| `doc/` | the design review table, the design notes and the layout pictures |
| `tools/` | set-up |
