# Lower-pair Vce without IREF and at IREF turn-on

The lower pairs of both VGAs take their base level LPB through 5 kohm. With IREF present, Mpb drives
125 uA into Rl and the diode Ql, and LPB sits between 1.18 V (ff, 85 C) and 1.37 V (ss, -20 C). Without
IREF that current is gone while the quad bases rise to VCC, so the lower pairs see about VCC minus LPB
from collector to emitter.

## What failed

- The first keeper, an sg13_hv_nmos follower from a VCC divider, gave LPB = 0.77 V without IREF and
  1.80 to 1.88 V of Vce at 2.625 V (op, tt). Resizing it reached 1.0 V and 1.62 V.
- When IREF arrived, the VGA followers' sinks turned on within nanoseconds. Their emitters fell by
  about 0.6 V and the coupling capacitors pulled the lower-pair bases down to 0.62 V, which gave 1.97 V
  of Vce at 2.625 V, 85 C.
- In the LO run, an off slice's tail and collectors floated up, and the slice saw 1.76 V for about
  0.2 ns after it was switched on.
- A 20 ns VCC ramp left the CE base level of the input stage 0.85 V behind VCC (4 kohm against the
  2 pF of the input coupling capacitors), and the CE pair saw 1.59 V at the end of the ramp.

## Cause

A follower keeper needs at least 120 mV at 85 C to go from the 2.5 uA allowed with IREF present to the
110 uA that holds LPB without it, and only 50 to 70 mV lie between the two levels. The other three were
fast edges on AC-coupled or floating nodes.

## Fix

- The keeper is a thick-oxide PMOS switch with 9.6 kohm into the level. An IREF detector (Mkd on the
  sink line, Rkx, and the inverter Mki with Rkg) turns it on only while IREF is absent, and two 0.2 pF
  capacitors hold the detector through a supply ramp. LPB is then 1.22 V without IREF (op, 2.625 V,
  85 C).
- The thick-oxide sink line, the DAC references and the bleed line are filtered (200 kohm with 1 pF or
  0.5 pF), so every sink ramps over about 1 us and the DACs start after the lower-pair bases settle.
- Each slice tail and the dummy tail carry a 0.5 uA bleed, so an off slice stays biased.
- The bench ramps VCC in 1 us, still faster than a regulator starts, and raises IREF at 1.2 us.

The headroom bench at tt then gives at most 1.438 V (LO run, 2.625 V, 85 C, xvgaq.XQlb8) and 1.420 V
without IREF (run of `signoff sim signoff/picvex.toml headroom --corner tt`).

## Thin-oxide devices

The thin-oxide gates driven from VDDD (skew switches, DAC steering switches, trim inverters) see VDDD,
up to 1.32 V at fast_hot, which is the logic supply's own range. Every other thin-oxide terminal pair
stays under 1.24 V in the same runs (lv_analog_max_v).

## The tt sample with the least bias current

The bias mirror's mismatch moves every level hung on an IREF copy, so the headroom bench was run
once at the tt mismatch sample with the least current at the state-4 operating point (sample 6,
27.29 mA against 28.39 mA nominal; opcheck, tt, 20 samples, with the resized mirror). The runs are
the headroom bench's own script on the clean-clone run's tt decks of commit 974f6fc with the kit's
mismatch sections and seed 6, at VCC = 2.625 V, where the largest figures lie:

| Point | Sample 6 | Nominal die (same run) |
|---|---|---|
| 85 C, 2.625 V | 1.4370 V (20 ns VCC ramp with IREF after it, 0.21 us after IREF arrives; 1.4363 V in the LO run) | 1.4327 V (LO run) |
| -20 C, 2.625 V | 1.2965 V (LO run) | 1.3262 V (LO run) |

The sample's largest Vce stays 63 mV under the 1.5 V limit. The 2.375 V points were not run at
this sample.
