# VGA layout

The VGA is drawn by one Magic script (`layout/vga.tcl`, built by `make layouts`). Fifteen identical
unit strips stand side by side in the order 8 4 8 2 8 4 8 1 8 4 8 2 8 4 8, so that every slice has
its centroid on the middle strip. A strip is one `vga_unit`: ten of the kit's npn13G2 cells (read from
`sg13g2_pr.gds`) stacked above the unit's DAC devices.

- Shared nets (SP, SN, GP, GN, BP, BN, QON, VCC) cross all strips on Metal4 at the height of their
  terminals, so every unit sees the same wiring and a slice's wiring scales with its weight. The
  signal buses (BP, BN, SP, SN) are 0.2 um wide and the others 0.4 um.
- Nets that stay inside a unit (the quad emitters, the cascode emitters and the two tails) run on
  three Metal3 lanes over the emitters.
- The D and DB lines cross the strips on Metal4 below the HBTs, and each strip takes its slice's
  pair through one via stack per switch gate.
- Metal5 straps left of the array join the buses of each net. BN and BP run the full height of
  the array, so their straps stand between short straps (REF and the D lines) and empty places,
  with BP outermost and BN nearer the array.
- The bias, follower and sign devices sit in one row below, on Metal4 tracks that span only their
  own taps. The positive input's base resistor, coupling capacitor, followers and sink are left of
  the straps and the negative input's right of them. BP, BN, ep and en take the four tracks nearest
  the row, and BP and ep lie left of the straps while BN and en lie right of them, so no two of
  them run side by side.
- The followers' Nx = 2 and the collector diode's Nx = 4 are drawn as parallel Nx = 1 cells, which
  the LVS merges into the schematic's single devices (XQfp keeps its name in the extracted netlist).
- `layout/resistor_marks.py` adds the EXTBlock and nSD marks that Magic leaves out of rppd and rhigh.

## What failed

- The first floorplan stacked the fifteen units in one column (477 um) with a bus channel beside it.
  It passed DRC and LVS, but the extracted SP carried 225 fF of wiring and BP 280 fF. The vga bench
  at tt read a gain of -32.5 dB at state 0 against +12.6 dB on the schematic, and a step error of
  2.84 deg (`signoff run signoff/vga.toml`, first layout).
- The first strip floorplan put the BP and BN straps side by side and next to GN, and their tracks
  at the top of the channel, so the base resistor and coupling capacitor reached them on 25 um
  stubs across the other tracks. BP carried 66.5 fF of wiring, 7.4 fF of it to BN (which counts
  twice for a differential signal) and 10 fF to GN. The follower sinks' 21 stripes rose 10 um to
  the ep track beside VSS stripes. The straps and tracks were reordered as described above.
- Turning the coupling capacitors round, so that their bottom plates sit on the follower side, moved
  only 2.1 fF from bp to ep and lowered the output at state 0 by 0.4 % (vga bench deck, tt), so the
  layout keeps the schematic's orientation.
- The kit's cap_cmim generator draws at most a 30 um plate: a 31.5 um request came out smaller and
  left the bottom-plate tab unconnected (LVS). The coupling capacitors are 30 um (1.35 pF).
- The kit's PMOS generator without top gate contacts leaves 0.22 um of pSD beyond the gate, against
  0.3 and 0.4 um (pSD.i, pSD.i1), so every PMOS keeps both gate contacts.
- The lv NMOS generator at w = 0.5 um puts its gate pad 0.105 um from the source and drain stripes
  (M2.b). The sign inverter's NMOS (Min) is 1 um wide in the schematic and the layout for that reason.
- The npn13G2 cell's bounding box in Magic lies 0.07 um inside its pSD, so the script places it by
  its emitter, not by its box.

## Results

`signoff run signoff/vga.toml` passes DRC, LVS and the locked row on the extracted VGA. The area is
87,609 um² (83,976 um² with the 1 pF coupling capacitors).

| Corner | Step error |
|---|---|
| tt | 1.11 deg |
| slow_cold | 1.31 deg |
| fast_hot | 1.01 deg |

Extracted wiring on the nets that set the gain (the schematic's former estimates were 10, 8 and
5 fF):

| Net | First strip floorplan | Reordered straps and tracks | With 1.35 pF coupling |
|---|---|---|---|
| SP, SN | 34.2 and 35.3 fF | 32.8 and 33.9 fF | 32.8 and 33.9 fF |
| bp, bn (lower-pair bases) | 66.5 and 60.3 fF | 49.3 and 47.6 fF | 52.0 and 50.3 fF |
| bp to bn | 7.4 fF | none extracted | none extracted |
| ep, en (follower emitters) | 51.0 and 50.5 fF | 39.3 and 37.0 fF | 40.4 and 38.1 fF |
| INP, INN | 5 fF | 5 fF | 5 fF |

The vga bench deck at tt (plain ngspice, state 0, GT = 8) gives the following differential
amplitudes, relative to the same drive:

| Node | First strip floorplan | Reordered | With 1.35 pF coupling |
|---|---|---|---|
| Lower-pair bases | 0.317 | 0.347 | 0.351 |
| Output | 2.87 | 3.11 | 3.14 |

The output gained 0.79 dB in all. Removing every extracted capacitor on bp and bn from the same
deck gave 3.66, so the remaining base wiring still costs 1.3 dB.

The whole macro at slow_cold (`signoff sim signoff/picvex.toml swing --corner slow_cold`, extracted
filter and VGAs) gave the following peak differential amplitude into the mixer quad, the least
over its states and frequencies:

| Layout | Amplitude |
|---|---|
| First strip floorplan, 1 pF coupling | 165.0 mV |
| Reordered straps and tracks, 1 pF coupling | 184.5 mV |
| Reordered straps and tracks, 1.35 pF coupling | 186.0 mV |

## Open

The amplitude row is still short of 200 mV at slow_cold. Of the 52 fF on bp, about 28 fF lie in
the fifteen strips themselves (two Metal4 buses and two via stacks a strip, about 0.9 fF each in an
extraction of the unit cell alone), and the rest is the strap, the track and the capacitor's tab.
Less than that needs the buses lifted above Metal4, which means straps on TopMetal1.

SP and SN must not simply lose capacitance: the summing coil is tuned to the present load. Taking
10 fF off each of SP and SN in every VGA lowered the output at state 0 from 3.11 to 2.59 and turned
it by 24 deg (vga bench deck, tt), so any change there has to come with a new coil value.

The I phase moved by a GT step is covered in the note on the GT phase of the drawn VGA.
