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
  own taps. BP, BN, ep and en take the four tracks nearest the row, and BP and ep lie left of the
  BP strap while BN and en lie right of the BN strap, so no two of them run side by side.
- Substrate ties run along the top and the bottom of that row, and each rises to the VSS track.
  Mb, Ma and Mh are single 20 um fingers as tall as the row, and the two ties keep every part of
  every NMOS active in the row within 20 um of a tie, as the kit's latch-up rule LU.b asks. The
  kit's KLayout deck judges an active as a whole, so it would pass these devices with one tie.
  The distance of every part was read once, with KLayout's Python module on the GDS of commit
  754f676 (N+ Activ in PWell less the pSD-PWell ties grown by 20 um: nothing left in the VGA, the
  filter or the core); no check of the project runs that reading.
- The input stage sits under the middle of the BP and BN straps, so that the two inputs lie side by
  side and the core reaches them from below (see Input stage).
- The sign hold's two 73 um rhigh resistors stand upright past the end of the row, above the tracks,
  because the row would otherwise grow by about 160 um.
- The followers' Nx = 2 and the collector diode's Nx = 4 are drawn as parallel Nx = 1 cells, which
  the LVS merges into the schematic's single devices (XQfp keeps its name in the extracted netlist).
- `layout/resistor_marks.py` adds the EXTBlock and nSD marks that Magic leaves out of rppd and rhigh.

## Input stage

The first layout put the positive input's base resistor, coupling capacitor, followers and sink left
of the straps and the negative input's right of them, so the two inputs lay 164 um apart, and the
core's wires from the filter would have differed by that much. The stage is now drawn from the
middle of the BP and BN straps outwards, mirrored: the two followers of each input, its sink (Mfn's
gate strap on its outer side), and its coupling capacitor, whose bottom-plate tab and top-plate
landing both leave at the side nearest the followers. The negative input's followers take their
bases out on the left (the kit's npn13G2 is symmetric about its emitter), so the two inner bases
face each other 7.1 um apart. Each carries a via stack to a Metal5 pad, the port INP or INN, on
which the core's Metal5 wire lands from below. The base resistors lie flat under the followers;
their LPB ends meet in the middle and rise on one stub, their BP and BN ends rise in the gaps beyond
the followers. The row's left end moved in by 28 um and its right end by 42 um, and the supply and
bias ports (VSS, VCC, VDDD, NEG, LPB, NBHV, NBLV) now start at the row's left end, where the core
joins the two VGAs' tracks. SP and SN are labelled at the lower end of their straps, where the
core's summing wires leave.

Extracted wiring (`signoff extract signoff/vga.toml vga`, before and after):

| Net | Inputs 164 um apart | Side by side |
|---|---|---|
| INP, INN | 5.15 and 5.35 fF | 5.84 and 5.56 fF (with the pin's via stack) |
| bp, bn | 52.65 and 50.96 fF | 54.49 and 51.90 fF (1 fF more between bp and ep, across Ccp) |
| ep, en | 34.38 and 33.39 fF | 34.51 and 33.34 fF |

`signoff run signoff/vga.toml` passes DRC, LVS and its row with the stage redrawn and the retuned
summing tank (0.28 nH, 4.2 kohm rppd, note on the output amplitude) in its bench: step error
0.906, 0.970 and 0.917 deg at tt, slow_cold and fast_hot. The area is 79,804 um².

## Finger counts

Magic extracts every gate finger as a device of its own, and the simulator spends the same time on
every PSP instance whatever its width. The multi-finger MOS of the VGA are therefore drawn with fewer
and wider fingers, each at its former total W and L.

| Device | Before | Now | Extracted MOS in one VGA |
|---|---|---|---|
| Mu, every unit | 4 fingers of 10 um | 2 fingers of 20 um | 60, now 30 |
| Mfp, Mfn | 20 fingers of 5 um | 10 fingers of 10 um | 40, now 20 |
| Mn1 | 2 fingers of 5 um | 1 finger of 10 um | 2, now 1 |
| Mb, Ma | 2 fingers of 10 um | 1 finger of 20 um | 4, now 2 |
| Mt, Mp1 | 4 of 12 um, 2 of 5 um | unchanged | 6 |

The extracted VGA holds 123 MOS where it held 176 (the schematic has 86).

In the kit's PSP model the drain current depends on the width of one finger as well as on the total
width, so a mirror keeps its ratio only when both sides are drawn with the same finger. The finger
counts follow from that:

- The reference diodes Mdq and Mdi of the bias cell are a whole DAC unit, and they are drawn in two
  fingers of 20 um like Mu.
- Mn1 is 10 um wide, so no sink finger can be wider. Mn1 is one 10 um finger and each sink is ten of
  them.
- Mt mirrors the 8 um NBLV diode of the bias cell and keeps four fingers. In two fingers its tail
  rose from 351 to 414 uA (plain ngspice on the two devices, tt, 0.6 V drain).
- Mp1 keeps the 5 um finger of Mp2. Mb and Ma are switches, where one finger only lowers the
  on-resistance a little.

Mu is now 20 um tall, so every strip, the straps and the macro grow by 10 um in height. Its drain is
the middle stripe. The sinks put their drains on the inner stripes and have half the stubs, which
takes 5 to 6 fF off ep and en. The longer straps add 0.6 fF to bp and bn.

The operating point stays within 1 %:

| Quantity | Before | Now | Run |
|---|---|---|---|
| DAC node, state 4 | 0.4788 V | 0.4781 V | opcheck, slow_cold, `signoff sim` |
| I and Q sink drains | 0.2894 and 0.2775 V | 0.2893 and 0.2774 V | same |
| Supply at the operating point | 27.188 mA | 27.241 mA | same |
| One DAC unit at GT = 8 | 273.9 uA | 275.9 uA | bias cell alone, one unit on each reference at 0.48 V, plain ngspice, tt |

The reference diodes now sit 18 mV lower (0.399 V against 0.417 V at GT = 8 in the same deck), and
the trim legs lose that much headroom. The GT range shrank, and the open row on GT reach with I high
lost 0.3 to 0.5 points (see Results).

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
- Drawing Mu in two fingers and the sinks in four fingers of 25 um, at the same total W and L and
  against unchanged mirror diodes, moved the unit current from 258 to 306 uA and the sink current
  from 923 to 776 uA (plain ngspice on the devices, tt). The model's current depends on the finger
  width. The reference diodes now follow Mu and the sinks take Mn1's finger (see Finger counts).

## Results

`signoff run signoff/vga.toml` passes DRC, LVS and the locked row on the extracted VGA with the
finger counts above. The area is 92,761 um² with the sign hold (89,238 um² before it, 87,609 um² with
the former finger counts and 83,976 um² with the 1 pF coupling capacitors).

| Corner | Step error, former fingers | Step error, now |
|---|---|---|
| tt | 1.094 deg | 1.091 deg |
| slow_cold | 1.336 deg | 1.337 deg |
| fast_hot | 0.990 deg | 0.986 deg |

The rotate bench at every corner (`signoff sim signoff/picvex.toml rotate --samples 0`), with the
former fingers and now:

| Figure | tt, before | tt, now | slow_cold, before | slow_cold, now | fast_hot, before | fast_hot, now |
|---|---|---|---|---|---|---|
| Trim codes GT, ST | 7, 3 | 6, 4 | 5, 4 | 5, 4 | 6, 3 | 6, 3 |
| rms_phase_deg | 1.1934 | 1.0261 | 1.3956 | 1.3947 | 0.7611 | 0.7362 |
| rms_gain_db | 0.2897 | 0.2759 | 0.2585 | 0.2590 | 0.2871 | 0.2874 |
| step_error_deg | 1.3478 | 1.1138 | 1.4119 | 1.4250 | 1.2611 | 1.2433 |
| gt_i_phase_deg | 0.3641 | 0.7984 | 1.4440 | 1.4126 | 0.7187 | 0.6880 |
| gt_reach_low_pct | 15.547 | 16.167 | 19.316 | 19.214 | 17.327 | 17.200 |
| gt_reach_high_pct | 16.737 | 15.325 | 12.160 | 11.832 | 13.939 | 13.439 |

At tt the trim chose other codes. ST 3 and ST 4 lay 0.944 and 0.952 deg from quadrature with the
former fingers and 0.952 and 0.944 deg now, so the tt trim sits on a tie that a shift of 0.008 deg
decides, and its figures moved with the codes. With the codes held, by running the rotate bench by
hand with the trim's choice of ST and GT fixed, the change moved the phase error of every state by
at most 0.06 deg and its gain error by at most 0.01 dB, and raised the gain of every state by 0.18
to 0.21 dB:

| Figure at tt | GT 7, ST 3, before | GT 7, ST 3, now | GT 6, ST 4, before | GT 6, ST 4, now |
|---|---|---|---|---|
| rms_phase_deg | 1.1934 | 1.1844 | 1.0382 | 1.0261 |
| rms_gain_db | 0.2897 | 0.2913 | 0.2745 | 0.2759 |
| step_error_deg | 1.3478 | 1.3536 | 1.1252 | 1.1138 |
| gt_i_phase_deg | 0.3641 | 0.3465 | 0.8253 | 0.7984 |
| gt_reach_low_pct | 15.547 | 15.431 | 16.277 | 16.167 |
| gt_reach_high_pct | 16.737 | 16.339 | 15.725 | 15.325 |

GT reach with I high lost 0.3 to 0.5 points at every corner through the lower reference node. Its
row was open at slow_cold and fast_hot before the change and stays open.

Extracted wiring on the nets that set the gain (the schematic's former estimates were 10, 8 and
5 fF):

| Net | First strip floorplan | Reordered straps and tracks | With 1.35 pF coupling | Fewer fingers |
|---|---|---|---|---|
| SP, SN | 34.2 and 35.3 fF | 32.8 and 33.9 fF | 32.8 and 33.9 fF | 32.8 and 33.9 fF |
| bp, bn (lower-pair bases) | 66.5 and 60.3 fF | 49.3 and 47.6 fF | 52.0 and 50.3 fF | 52.6 and 50.9 fF |
| bp to bn | 7.4 fF | none extracted | none extracted | none extracted |
| ep, en (follower emitters) | 51.0 and 50.5 fF | 39.3 and 37.0 fF | 40.4 and 38.1 fF | 34.4 and 33.2 fF |
| INP, INN | 5 fF | 5 fF | 5 fF | 5 fF |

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
| Former finger counts | 210.3 mV |
| Fewer fingers | 214.7 mV |

The last two rows come from the present macro, whose other cells have changed since the first three.
The change also moved the second harmonic from -72.9 to -73.7 dBc and the smallest follower current
from 0.212 to 0.211 of its mean.

## Open

The amplitude row is still short of 200 mV at slow_cold. Of the 52 fF on bp, about 28 fF lie in
the fifteen strips themselves (two Metal4 buses and two via stacks a strip, about 0.9 fF each in an
extraction of the unit cell alone), and the rest is the strap, the track and the capacitor's tab.
Less than that needs the buses lifted above Metal4, which means straps on TopMetal1.

SP and SN must not simply lose capacitance: the summing coil is tuned to the present load. Taking
10 fF off each of SP and SN in every VGA lowered the output at state 0 from 3.11 to 2.59 and turned
it by 24 deg (vga bench deck, tt), so any change there has to come with a new coil value.

The I phase moved by a GT step is covered in the note on the GT phase of the drawn VGA.
