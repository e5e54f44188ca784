# Core layout

The core (the filter and both VGAs) is drawn as one cell by `layout/core.tcl`, which reads
`build/gds/ppf.gds` and `build/gds/vga.gds`, places the filter once and the one VGA cell twice, and
draws only straight wires and via stacks between them (`make layouts` builds `build/gds/core.gds`;
`make pictures` draws `doc/core_layout.png`). Every place is worked out from the two cells' bounding
boxes, port labels and shapes, so a filter whose bank capacitors change size but keeps its outline
and ports is placed and wired again without edits. `build/gds/core.log` prints the placement and
the wire lengths that the script arrived at.

![core layout](../core_layout.png)

## Placement

- The filter sits in the middle, upside down. The I VGA lies above it, mirrored left to right, and
  the Q VGA below it, rotated half a turn, so the two VGAs are mirror images about the filter's
  centre tap (the middle of its four output buses) and both face the filter with their input row.
- The VGA's inputs now sit side by side (INP and INN pins 7.1 um apart, 164 um before); see the
  VGA layout note. They lie just left of the filter's left end, where its output buses end.
- Each VGA comes as close to the filter as the shapes of both allow: the script scans the filter's
  width in 2 um strips and, for each, reads the highest and lowest filter shape and the lowest VGA
  shape over it, with 2 um between them. The VGA's capacitor Ccp (30 um deep) over the filter's
  stage-1 capacitors sets the distance; the filter's bank rows stick out beyond the VGA's end, where
  no VGA shape lies. The pins lie 81.1 um above and below the centre tap. Placed by bounding boxes
  alone they lay 110.3 um away, and with the VGA not mirrored 89.4 um (the banks then lay under
  the VGA's bias devices).
- The cell is 549 by 473 um, 259,410 um² (`core.area_um2`).

## Filter outputs

Each output bus is carried on Metal3 past the filter's end to a via stack, and from there on
Metal5, 0.3 um wide, straight up (I) or down (Q) to a Metal5 pin over the VGA's follower base.
Magic's coefficients give 0.057 fF/um for such a line against 0.069 for TopMetal2 at its 2 um
minimum and 0.065 for Metal3, because the fringe term dominates at these widths.

The filter is upside down, so IN leaves from the channel's top output bus and IP from its bottom
one, both climbing, and QN and QP leave from the two between, both descending. IP and IN climb in
the columns under the positive and negative pins; QP and QN descend 1.2 um beside them on the
filter's side and step over to their pins at the bottom. IP is the longest climb and QN the longest
descent, IN and QP the shortest:

| Wire | Metal3 past the filter | Metal5 up or down | Across | In all |
|---|---|---|---|---|
| IP | 2.0 um | 89.5 um | | 91.5 um |
| IN | 9.1 um | 72.7 um | | 81.8 um |
| QP | 0.8 um | 78.3 um | 1.2 um | 80.3 um |
| QN | 7.9 um | 83.9 um | 1.2 um | 93.0 um |

### Asymmetry

No output crosses over the filter: all four leave its left end, so the TopMetal2 crossing that a
split port arrangement would need is not there. The asymmetry is of another kind:

- The channel's bus order puts the I pair outside the Q pair, so the I wires differ by 16.8 um in
  their climb and the Q wires by 5.6 um in their descent. The columns are chosen so that the long
  and the short wire of each pair match the other pair's (IP with QN, IN with QP), and the two
  pairs come out at 173 um each.
- IP climbs past the Metal3 ends of the QN and IN buses, and QP and QN descend past those of IP and
  IN: four right-angle crossings of a 0.3 um Metal5 over a 0.4 um Metal3, each under 0.05 fF.
- IP and QP run 1.2 um apart for 5.6 um between their buses, and IN and QN likewise; that adds
  0.45 fF between IP and QP and 0.06 fF between IN and QN.

### Extracted capacitance per output

The core's own wiring on each output is the core's extracted net less the filter's own net
(`signoff extract signoff/ppf.toml ppf`) and less the VGA's input pin (`signoff extract
signoff/vga.toml vga`), from `signoff extract signoff/core.toml core`:

| Net | Core, in all | Filter alone | VGA pin | Core wiring | To its partner, added |
|---|---|---|---|---|---|
| ip | 41.20 fF | 30.15 fF | 5.84 fF | 5.21 fF | 0.73 fF to in |
| in | 39.02 fF | 29.03 fF | 5.56 fF | 4.43 fF | 0.73 fF to ip |
| qp | 36.72 fF | 26.35 fF | 5.84 fF | 4.53 fF | 0.70 fF to qn |
| qn | 37.80 fF | 27.26 fF | 5.56 fF | 4.98 fF | 0.70 fF to qp |

Every output carries under 6 fF of the core's wiring, the I pair 9.64 fF and the Q pair 9.51 fF,
and IP and QP differ by 0.68 fF, IN and QN by 0.55 fF.

## Summing node and shared nets

- Each VGA's SP and SN buses cross its whole unit array on Metal4. A via stack on the lowest bus
  of each net, over the array's far half and clear of the VGA's capacitor plates, rises to
  TopMetal2, which drops straight to the other VGA's: the summing node lies on the mirror axis,
  where the core's SP and SN pins are. The two columns lie 40 um apart, 76 and 116 um from the
  inputs; SP runs 390 um and SN 375 um from VGA to VGA. The core adds 29.6 fF to SP and 28.6 fF to
  SN (95.2 and 96.4 fF in all) and 0.05 fF between them.
- The VGA's supply and bias ports (VSS, VCC, VDDD, LPB, NBHV, NBLV and NEG) start at the end of its
  tracks over the filter. The shared ones run on Metal4 past the filter's far end to Metal5 risers
  that join the two VGAs; the filter's VSS bus joins the VSS riser at its own far end. QON leaves
  each VGA on its strap at the top and joins the other on a TopMetal2 loop outside the rest.
- Every port of `spice/core.spice` is labelled in the top cell on the metal that carries it: the
  filter's inputs and skew lines on its own buses, the DAC lines, signs and references on each
  VGA's straps and tracks, SP and SN on the summing columns, the shared nets on their risers.

## Results

`signoff run signoff/core.toml`: DRC, LVS and extraction pass; the row is open.

| Corner | Skew reach, drawn core | Same bench, filter and VGAs extracted, joined by ideal wires | I/Q ratio at ST 4, drawn / ideal |
|---|---|---|---|
| tt | 6.399 deg | 6.762 deg | 1.0453 / 1.0445 |
| slow_cold | 6.482 deg | 6.801 deg | 1.0628 / 1.0619 |
| fast_hot | 6.384 deg | 6.756 deg | 1.0412 / 1.0407 |

The core bench (`benches/core.sp`) drives the core through the input stage and loads it with the
output stage and the mixer quad, biased by the bias cell at GT = 8, and sets the decoder's lines of
states 0 and 8 and ST = 0 to 7 through 1 kohm. The ideal-wire column is the same deck, run by hand
with the core replaced by `spice/core.spice` over the filter's and the VGA's extracted netlists.
The wiring costs 0.32 to 0.37 degrees of reach and moves the I/Q ratio by under 0.1 %. Even with
ideal wires the reach stays under the locked 7 degrees, so the row stays on the pending list with
the filter's bank capacitors.

With the core in place the summing tank fell from 24.6 to 23.4 GHz (AC sweep of the core bench,
tt) and the swing bench read 145.2 mV at slow_cold. The summing tank is retuned (note on the
output amplitude): 0.28 nH and a 4.2 kohm rppd shunt in place of 2.1 kohm of rsil.

| Run | tt | slow_cold | fast_hot |
|---|---|---|---|
| swing.amplitude_mv, `signoff sim signoff/picvex.toml swing --corner C --samples 0` | 275.9 mV | 232.5 mV | 243.4 mV |
| swing.follower_min_frac | 0.207 | 0.218 | 0.226 |
| swing.h2_dbc | -70.3 | -73.3 | -67.8 |

`signoff sim signoff/picvex.toml rotate --corner tt --samples 0`: trim codes GT 7, ST 3;
rms_phase_deg 1.0769, rms_gain_db 0.2957, step_error_deg 1.3051, gt_i_phase_deg 0.3453,
gt_reach_low_pct 15.660, gt_reach_high_pct 16.044; the 32 states' output by AC at 24.125 GHz
averages -9.52 dB, 334 mV peak differential for the 200 mV LO EMF.

The benches that reach into the core by name ran at tt with the names below (`signoff sim
signoff/picvex.toml quiet supply trim --corner tt --samples 0`): quiet.ring_mv 0.00021 and
ring_cm_mv 0.151 mV, supply.current_ma 29.604 mA, trim.before_min_deg 3.370, after_max_deg 2.307
(the plus_minus case, trimmed to GT 14, ST 0; the others 1.02 to 1.44), injected gain 12.49 % and
skew 6.25 deg; opcheck.dac_node_v 0.459, 0.478 and 0.447 V at tt, slow_cold and fast_hot.

## What failed

- The first script placed the VGAs by bounding box (pins 110 um from the centre tap), with the VGA
  not mirrored and the wires on TopMetal2 from TopMetal1 pins. The core's wiring came to 8.7, 9.4,
  10.7 and 10.4 fF on ip, in, qp and qn, with 4.35 fF between the Q wires where they ran 6 um apart.
- Its summing wires rose at the straps' upper ends and ran on TopMetal2 over the arrays to columns
  right of the filter: 62 and 58 fF on SP and SN, and 10.5 fF between them. Taken from the
  straps' lower ends with the VGAs nested, 43 and 39 fF; dropped straight from the buses, 30 and
  29 fF.
- With QP beside IP and QN under IN, the Q wires ran 8.3 um apart and the I wires 7.1 um apart;
  Magic found 0.13 fF between the Q wires and 0.73 fF between the I wires, because it couples
  wires only within 8 um (sidehalo in the kit's extraction rules). Both pairs now lie a pin pitch
  apart, inside that halo.

## Probe names

Every macro bench now simulates the extracted core, which is flat: a net n of the schematic's
instance x1 is x1_n, and the devices drawn as one keep their names.

| Before | Now |
|---|---|
| xdut.xvgai.xqfp, xdut.xvgai.xqfn (and xvgaq) | xdut.xcore.xvgai_xqfp, xdut.xcore.xvgai_xqfn |
| xdut.xvgai.ep, xdut.xvgai.en (and xvgaq) | xdut.xcore.xvgai_ep, xdut.xcore.xvgai_en |
| xdut.xvgai.xu1_t | xdut.xcore.xvgai_xu1_t |
| xdut.xppf.mid_ip (mid_in, mid_qp, mid_qn) | xdut.xcore.xppf_mid_ip |
| xdut.ip, xdut.in, xdut.qp, xdut.qn | xdut.xcore.ip, xdut.xcore.in, xdut.xcore.qp, xdut.xcore.qn |
