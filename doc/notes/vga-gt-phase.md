# I phase moved by a GT step on the drawn VGA

## What failed

A GT step scales every I unit's current, and the I phase moves with it. The project row allows
1 deg for the final GT step of the trim, which is 2 to 3 codes (5 to 8 %) at the corners. On the
drawn VGA the phase at state 0 and tt moves by about 0.43 deg a code:

| GT step | Phase, first drawn VGA | Phase, tracks and straps reordered |
|---|---|---|
| 8 to 5 | -1.34 deg | -1.31 deg |
| 8 to 6 | -0.85 deg | -0.83 deg |
| 8 to 10 | +0.86 deg | +0.83 deg |
| 8 to 11 | +1.26 deg | +1.23 deg |
| 8 to 2 | -2.94 deg | -2.87 deg |
| 8 to 14 | +2.36 deg | +2.30 deg |

A 2-code step stays within 1 deg and a 3-code step does not. The figures come from the vga bench
deck of `signoff run signoff/vga.toml` at tt, run in plain ngspice with only state 0 (I code 15,
Q code 0) and GT set on its four sources. The same runs put the lower-pair bases at +0.36 deg from
GT = 8 to 2, so the lag arises after the bases.

## Cause

Each quad device carries 0.125 mA, so the pole at the quad emitters (ca and cb) is its
transconductance over the node's depletion and wiring capacitance, near 40 GHz. The diffusion
part scales with the current and does not move the phase, but the depletion capacitances of the
two quad emitters, the lower device's base-collector and collector-substrate junctions and about
5 fF of Metal3 lane (2.7 fF of it to the tail lane beside it) do. Adding 5 fF to every ca and cb
node turned the 3-code step into -1.59 / +1.52 deg, so the node holds the equivalent of about
26 fF, of which the wiring is a fifth.

## Attempts

All on the tt deck above, with the extracted VGA and the change added to every unit:

| Change | GT 8 to 5 | GT 8 to 11 | Output at GT = 8 |
|---|---|---|---|
| None (first drawn VGA) | -1.34 deg | +1.26 deg | 2.87 |
| 2 fF from each ca to the opposite base (BN), and cb to BP, cancelling the lower device's base-collector feedthrough | -1.37 deg | +1.31 deg | 2.53 |
| 2 fF from each ca to its own base (BP), a feedforward lead that falls with the current | -1.57 deg | +1.51 deg | 2.39 |
| 4 fF as above | -1.78 deg | +1.70 deg | 2.08 |
| Tracks and straps reordered (see the VGA layout note) | -1.31 deg | +1.23 deg | 3.11 |

Both capacitor schemes load the quad emitters more than they correct, and both cost gain, so
neither was kept. A fixed current of 25 uA into every ca and cb node from VCC would hold the quad
current about 20 % above the GT-scaled part and was estimated to bring the 3-code step near
1.0 deg. It costs 1.5 mA for the two VGAs against the 1.5 mA left under the supply limit, and its
trial deck did not reach an operating point, so it was not pursued.

## Whole macro

With the reordered layout and the 1.35 pF coupling capacitors:

| Run | Final GT step | I phase moved |
|---|---|---|
| `signoff sim signoff/picvex.toml rotate --corner tt --samples 0` | 8 to 7 | 0.36 deg (row met) |
| `signoff sim signoff/picvex.toml swing --corner slow_cold` (its own trim) | 8 to 5 | -1.44 deg (-1.47 with the first strip floorplan) |
| vga bench deck at slow_cold, state 0 | 8 to 5 and 8 to 11 | -1.17 and +1.22 deg |

The rotate run at slow_cold stopped during its AC sweeps when ngspice reached its data size limit
(3.95 GB of 4.13 GB), after its GT sweep had printed the same -1.44 deg.

## With the GT reference centred

The GT reference and step changed (design note on the GT reference): the I reference now sits on
the filter's own ratio and a code is about 3 % of output. The nominal trims then move GT by at most
two codes, and `signoff sim signoff/picvex.toml rotate --corner CORNER --samples 0` gives:

| Corner | Final GT step | I phase moved |
|---|---|---|
| tt | none (GT 8) | 0 deg |
| slow_cold | 8 to 7 | 0.43 deg |
| fast_hot | 8 to 6 | 0.999 deg |

The row is met on the nominal die at all three corners, at fast_hot with no margin. The shift per
code grew with the step, to about 0.45 to 0.5 deg, so a die whose trim moves three codes or more
(a mismatch sample, or the injected trim cases) still turns I by more than 1 deg. What remains is
still the quad's own junction capacitance at 0.125 mA a device, and only a circuit that holds the
quad current when GT moves will remove it.
