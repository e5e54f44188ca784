# ppf layout

## Floorplan

The filter is drawn by `layout/ppf.tcl`, which places the kit's Magic device generators and draws
every wire. `make layouts` runs it and then `layout/resistor_marks.py`, which adds the EXTBlock and nSD
layers that Magic leaves out of its rhigh cells, and writes `build/gds/ppf.gds`.

- A channel of 20 Metal3 buses runs left to right through the middle. Each signal bus lies beside
  the net that a filter capacitor already joins it to (QP beside mid_ip, IP beside mid_qn, FP beside
  mid_qp and so on), so the bus coupling only adds to that capacitor or bank, and each of the six
  capacitors and the two Q banks gets one such pair (2 to 5 fF). Since the bank was resized the Q
  branch has no fixed second-stage capacitor, and its bus pair is the only fixed coupling there. Empty tracks separate the three groups of signal buses,
  and every signal bus spans only its own taps, or reaches the port label at the left end.
- Above the channel sits the resistor row: the eight 100 ohm rsil arms with a dummy at each end,
  stage 2 mirrored about the centre (R1IP R1QP R1IN R1QN R2QN R2IN R2QP R2IP), so every phase has its
  centroid in the middle. Their ends reach the buses on Metal2. The stage 1 capacitors sit above the
  resistors, the stage 2 capacitors below the channel in the same mirrored order, each row between two
  dummy capacitors with both plates on VSS. They reach the buses on Metal4, with their top plates
  brought out on TopMetal1.
- Right of the channel are four bank rows of seven units: the skew units from mid_ip to QP (P) and
  from mid_in to QN (N) next to the channel, the always-off units across C2IP (DP) and C2IN (DN) beyond them. P and DP
  lie above the channel, N and DN below it, mirrored. The top plates of each row's Ca and Cb are joined
  by a TopMetal1 line that drops to its bus left of the banks. The nets of the rows below the channel
  use only buses below those of the rows above, so the four drop tracks are shared. The rows are
  shifted against each other by quarters of the unit pitch, so no two gate taps share a track.
- Each bank row has two Metal4 VSS lines for the far ends of its returns, a substrate tie beyond its
  Cb row (within 12 um of every switch), and one VSS strap right of all rows joins them to the
  channel. The always-off units hold their gates on their own row's VSS line.

The cell is 23,626 um² (ppf.area_um2) and Magic extracts 576 fF of wiring in all (ppf.wiring_fF,
582 fF before the bank was resized), from `signoff run signoff/ppf.toml`.

## What failed

- The first floorplan placed every device in two long rows beside a 250 um channel with a VSS shield
  between every pair of buses. The extracted filter nodes carried 30 to 70 fF, the skew reach above
  ST = 4 fell to 3.5 degrees and the I output to 231 mV. Moving the banks into four short rows beside
  the channel, the stage 1 capacitors over the resistors and the always-off units into bank rows cut
  the channel to about 70 um and the nodes to 29 to 40 fF, couplings included. Dropping the VSS
  shields between bus groups, narrowing the buses to 0.4 um and ending each at its last tap brought
  them to 24 to 33 fF.
- Gate taps and drops of the rows above and below the channel overlapped on the same track and
  shorted SK pairs and QP to QN. The rows are now shifted against each other, and the bus order keeps
  the drops of both sides apart.
- A climb from an always-off unit ran up the same Metal2 track as a resistor tap and shorted mid_ip
  to IP. The script now records every vertical track through the channel and moves a capacitor or unit
  until its taps clear the ones already drawn.
- One VSS strap of an outer bank row crossed the last unit of the inner row and shorted its node b
  to VSS. All rows now share one strap right of every row.
- The kit's KLayout deck found EXTBlock spacing (rhigh returns 1 um apart, now 1.3 um), Metal2 area
  on the rhigh pads and on the unused gate contact of each switch (both now widened), Via2 end caps on
  the 0.2 um source and drain strips (the vias moved inward and their Metal3 lengthened) and latch-up
  tie distance (substrate ties added to every bank row).
- Magic writes rhigh without EXTBlock (111/0) and nSD (7/0), so the match reported no rhigh at all.
  `layout/resistor_marks.py` copies the pSD shape of each rhigh cell onto both layers.

## Open points

- The arrangement is mirror symmetric about the resistor row's centre rather than four-fold, and each
  filter capacitor is a single cell in its row, between dummies at the row ends. The skew bank units and their
  always-off copies are in four identical rows, and every capacitor gets the same bus coupling.
- The drawn wiring costs about 3 dB of LO at the VGA inputs against the schematic with estimated
  wiring (239 against 345 mV of I output at tt). Most of it is the 15 to 21 fF from each stage output
  to ground, to the SK lines and to the inner nodes of the banks. The longest pieces are the Metal4
  drops of the outer bank rows and of the stage 1 capacitors, 35 to 45 um each.
