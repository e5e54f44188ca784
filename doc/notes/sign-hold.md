# Sign hold for VDDD arriving late

Each VGA has a sign hold beside its sign driver. A divider of two 200 kohm rhigh resistors (Rh1,
Rh2) puts the node hold at half VCC, and Mh, a thick-oxide NMOS as wide as the sign switches, joins
the common quad-base node gx to the sign tail st with its gate on hold. Mhd, a 2 um thick-oxide NMOS
gated by VDDD, shorts the lower resistor. With VDDD up, hold sits at 20 to 35 mV and st at 0.09 to
0.36 V, so Mh is held off and the VGA works exactly as before. The divider then draws VCC/200 kohm,
about 12.5 uA for each VGA at 2.5 V.

While VDDD is absent, Mh carries the sign tail through R0 alone. Both quad bases then sit at the on
level instead of VCC, and both halves of every quad share the lower pairs' current. Because hold is
only half of VCC (1.19 to 1.31 V), st stays under 0.4 V and the thin-oxide tail device Mt stays far
under 1.2 V. As VDDD rises, hold falls and crosses VDDD at 0.67 to 0.76 V (DC sweeps of the
divider and Mhd alone, every corner). That is where the sign switch, whose gate follows VDDD, takes
over the tail, so the tail current moves from Mh to Ma or Mb without a gap.

## What failed

In the sequence with VCC ramping in 20 ns and VDDD arriving 1.2 us later, the I VGA's lower pairs
reached 1.5034 V at fast_hot, 85 C and 2.625 V, 4.4 ns into the VDDD edge (c 2.076 V, b 1.213 V, e
0.573 V). The section on VDDD arriving late in the design note on the supply sequences gives the
history with the DAC line buffers.

## Cause

Both sign switches are gated from VDDD, so without VDDD they steer nothing and no current flows in
R0, Rp and Rn. Both quad bases sit at VCC, and with only the bleeds in the quads the lower pairs'
collectors sit one small Vbe (about 0.5 V) below VCC. The thin-oxide DAC switches turn the unit
currents on at a lower VDDD than the thick-oxide sign switches need, and the quad bases then fall
through their own RC of about 1 kohm and 0.5 pF. The lower pairs' emitters drop as the units take
current, while their collectors are still high.

## Operating points

By hand, the lower pair's Vce in operation is VCC minus the 0.15 V on-level drop minus LPB, and the
on quad's is 0.15 V plus its Vbe. Without VDDD the collectors start one small Vbe below VCC, and
the hold takes the 0.15 V off that start, so the case was expected near 1.35 V. The operating point
of state 4 at GT 8, ST 4 and no LO (plain ngspice, the I VGA's weight-1 unit, extracted VGAs)
agrees:

| Quantity | slow_cold, −20 C, 2.375 V | tt, 27 C, 2.5 V | fast_hot, 85 C, 2.625 V |
|---|---|---|---|
| On quad base (gp) | 2.229 V | 2.321 V | 2.446 V |
| Off quad base (gn) | 1.969 V | 1.995 V | 2.117 V |
| Lower-pair base (BP) | 1.326 V | 1.257 V | 1.182 V |
| Lower-pair Vce | 0.903 V | 1.063 V | 1.264 V |
| On quad's Vce | 0.985 V | 0.968 V | 0.904 V |
| Supply current, before and after | 27.241 and 27.255 mA | 29.577 and 29.598 mA | 31.617 and 31.651 mA |

Every node voltage in the table is the same before and after the change to within 5 uV. With VDDD
at 0 V (fast_hot, 85 C, 2.625 V) the quad bases fall from 2.623 V to 2.451 V, and the lower pair's
static Vce from 1.427 V to 1.256 V.

We also weighed a standing current in the quad-base network, a resistor from gx or from each quad
base to ground. To take 0.1 V off the starting collector it needs 0.2 mA for each VGA, which
brings the supply current at tt to about 29.9 mA against 30 mA. It also lowers the on level by the
same 0.1 V in operation, so the lower pairs at slow_cold and 2.375 V keep about 0.8 V. It was not
simulated.

## Layout

Mh and Mhd sit in the row after the sign tail, and hold has its own track next to st. The two
73 um resistors first went into the row as well, which made the row 160 um longer and the cell's
area 119,997 um² instead of 89,238 um². Standing upright right of the array, they shorted hold to
VCC (LVS), because their stubs down to the tracks crossed the row's own stubs in the same place.
Their stubs also stopped short of the track vias, which DRC caught (M2.d, V2.c1), since every stub
of the row comes from below. They now stand upright past the end of the row, where no stub rises,
with stubs that reach past their vias. DRC, LVS and extraction pass, and the area is 92,761 um².

## Results

Headroom bench, by hand through the bench's own script, largest HBT Vce in volts:

| Netlist | Point | LO run | slow_iref_after | fast_iref_after | slow_iref_with | fast_vddd_after |
|---|---|---|---|---|---|---|
| before | fast_hot, 85 C, 2.625 V | 1.4123 | 1.3521 | 1.3563 | 1.2744 | 1.5034 |
| before | slow_cold, 85 C, 2.625 V | 1.4445 | 1.4293 | 1.4518 | 1.3239 | 1.4269 |
| drawn and extracted | fast_hot, 85 C, 2.625 V | 1.4123 | 1.3521 | 1.3564 | 1.2743 | 1.3347 |
| drawn and extracted | slow_cold, 85 C, 2.625 V | 1.4445 | 1.4297 | 1.4523 | 1.3239 | 1.3144 |
| drawn and extracted | tt, 85 C, 2.625 V | 1.3991 | 1.3599 | 1.3982 | 1.2695 | 1.2905 |
| drawn and extracted | fast_hot, −20 C, 2.625 V | 1.3611 | 1.2473 | 1.2736 | 1.1914 | 1.2829 |
| drawn and extracted | slow_cold, −20 C, 2.625 V | 1.3568 | 1.3112 | 1.3132 | 1.3130 | 1.3780 |
| hold added to the extracted netlist | slow_cold, −20 C, 2.375 V | 1.3394 | 1.2867 | 1.2867 | 1.2900 | 1.3205 |

The hold takes 0.17 V off the failing case and 0.11 V off the same sequence at slow_cold, 85 C. The
other sequences move by at most 0.5 mV, and the largest thin-oxide figures do not move. The last
row is the hold written into the extracted netlist before it was drawn. At slow_cold, −20 C and
2.625 V the largest figure of the VDDD-late sequence is the input stage's CE pair (`xinbuf.XQ1`)
at the end of the VCC ramp, the case of the keeper in the design note on the supply sequences.

The other benches on the drawn and extracted VGAs (`signoff sim`, no mismatch samples):

| Bench, corner | Figures |
|---|---|
| rotate, tt | RMS phase 1.183 deg, RMS gain 0.291 dB, step error 1.352 deg, GT step phase 0.347 deg, GT reach 15.43 and 16.34 % (GT 7, ST 3) |
| rotate, slow_cold | RMS phase 1.393 deg, RMS gain 0.259 dB, step error 1.423 deg, GT step phase 1.413 deg, GT reach 19.21 and 11.84 % (GT 5, ST 4) |
| swing, slow_cold | amplitude 214.4 mV, follower floor 0.211, second harmonic −72.0 dBc |
| vga, slow_cold | step error 1.337 deg |
| supply, tt | 29.604 mA (GT 7, ST 3) |
| walk, tt | RMS phase 1.201 deg, step error 1.397 deg, transient against AC 0.646 deg, follower floor 0.202 (GT 7, ST 3) |

At tt the trim now ends at ST 3 rather than ST 4. The two codes were 0.944 and 0.952 deg from 90 deg before and
are 0.952 and 0.941 deg now, so the choice is a tie that the redrawn row's parasitics tip over. The same bench before the change read RMS phase 1.026 deg, step error 1.114 deg, GT step phase
0.798 deg and GT reach 16.17 and 15.33 % (GT 6, ST 4). With the hold written into the extracted
netlist of the previous layout, the bench read exactly those figures again. The walk at tt follows
the same codes. The supply current follows the GT code as well. The hold itself adds 21 uA at tt
(operating point above), and the supply bench, by hand through its own script, read 29.493 mA before the change (GT 6) and
29.604 mA after it (GT 7).
