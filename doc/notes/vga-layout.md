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
- The kit's PMOS generator without top gate contacts leaves 0.22 um of pSD beyond the gate, against
  0.3 and 0.4 um (pSD.i, pSD.i1), so every PMOS keeps both gate contacts.
- The lv NMOS generator at w = 0.5 um puts its gate pad 0.105 um from the source and drain stripes
  (M2.b). The sign inverter's NMOS (Min) is 1 um wide in the schematic and the layout for that reason.
- The npn13G2 cell's bounding box in Magic lies 0.07 um inside its pSD, so the script places it by
  its emitter, not by its box.

## Results

`signoff run signoff/vga.toml` passes DRC, LVS and the locked row on the extracted VGA:

| Corner | Step error | RMS phase (no trim) | Gain at state 0 |
|---|---|---|---|
| tt | 0.98 deg | 0.49 deg | -0.05 dB |
| slow_cold | 0.96 deg | 0.45 deg | -2.12 dB |
| fast_hot | 1.01 deg | 0.53 deg | +1.39 dB |

The area is 83,976 um².

The whole macro with the extracted VGAs and everything else as schematic gives, at tt without
mismatch (`signoff sim signoff/picvex.toml BENCH --corner tt --samples 0`):

| Bench | Figure | Schematic VGA of the same cut |
|---|---|---|
| rotate | 0.51 deg RMS after trim (GT = 7, ST = 4), worst step 1.02 deg, gain -18.4 dB | 0.45 deg, 1.00 deg, -10.8 dB |
| swing | 76.3 mV peak differential into the mixer quad | 261 mV (first cut) |
| supply | 29.57 mA | 27.9 mA (first cut) |
| rotate run time | 261 s | 208 s |

The state errors after trim stay within 1 deg, and those of quadrant 2 lean negative while those
of quadrants 0 and 1 lean positive, which points at a small difference between the two sign
settings of the quads. Extracted wiring on the nets that set the gain, with the schematic's
former estimates:

| Net | Extracted | Estimated before |
|---|---|---|
| SP, SN | 34 and 35 fF | 10 fF |
| BP, BN (lower-pair bases) | 67 and 60 fF | 8 fF |
| EP, EN (follower emitters) | 51 fF | 5 fF |
| INP, INN | 5 fF | none |

## Open

The drawn VGA loses about 10 dB of gain against the schematic in the vga bench at tt, because the
estimates were far too small. With the same bench and extraction (plain ngspice on the run folder's
deck, state 0, tt):

| Node | Schematic | Extracted |
|---|---|---|
| VGA input | -0.47 dB | -0.94 dB |
| Follower emitters | -5.32 dB | -8.54 dB |
| Lower-pair bases | -6.69 dB | -10.61 dB |
| Summing node | +10.53 dB | -0.25 dB |

Most of the loss lies between the lower-pair bases and the summing node: the 70 fF that the two
drawn VGAs add to each side of the summing tank move its resonance below 24 GHz. Lowering the
summing coil from 0.51 nH to 0.36 nH (first strip layout, same bench) raised the gain at state 0 by
5.5 dB and turned the output phase by 33 deg. The summing coil must be tuned again with the drawn
load. Of the 67 fF on BP, 29 fF go to ground and 10 fF to GN, almost all of it on the array's
buses and the strap. Turning the coupling capacitors round, so that their bottom plates sit on the
follower side, moved only 2 fF from BP to EP in a trial extraction, so the layout keeps the
schematic's orientation.

A GT step moves the I phase more on the drawn VGA than on the schematic. At state 0 and tt (vga
bench deck of `signoff run signoff/vga.toml`, plain ngspice, GT set on its sources), the phase moved
by -2.96 deg from GT = 8 to GT = 2 (amplitude -12.8 %) and by +2.40 deg to GT = 14 (+12.5 %),
against -1.98 and +1.54 deg on the schematic and a budget of 1 deg for the final GT step.
