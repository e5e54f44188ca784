# headroom: LPB keeper and HBT collector-emitter voltage

The lower pairs of both VGAs take their base level from LPB through 5 kohm. With IREF present, Mpb drives 125 uA into Rl and the diode Ql, and LPB sits between 1.18 V (ff, 85 C) and 1.37 V (ss, -20 C). Without IREF this current is gone, while the upper-quad bases (gp, gn) rise to VCC. The keeper (divider Rk1/Rk2 on the gate of the sg13_hv_nmos follower Mk) holds LPB up in that case. It must carry almost nothing once IREF is present, so that the level is still set by Mpb.

The bench benches/headroom.tcl runs two transients at each corner, supply end and temperature end. The first walks states 0 to 28 in steps of 4 with the LO on. The second ramps VCC to its value in 20 ns with IREF at zero, then raises IREF to 50 uA from 40 to 50 ns.

## What failed

With the first keeper (Rk1 10 um, Rk2 20 um, Mk 2/0.45 um), LPB without IREF was 0.77 V (op, tt, 2.5 V, 27 C). The lower pairs then saw 1.80 to 1.88 V collector-emitter at 2.625 V (op, tt, -20 to 85 C), against the 1.5 V limit.

## Cause

Mk ran in strong inversion with about 0.9 V gate-source at 10 to 20 uA, with its source 0.8 V above its body, so it stayed well below the level.

Sizing alone can't close the gap. Without IREF, the emitters of the lower pairs sit one small Vbe below LPB and their collectors one small Vbe below VCC, so Vce is about VCC minus LPB. At 2.625 V this needs LPB above about 1.15 V, where Rl and Ql draw about 110 uA. With IREF present at ff, 85 C and 2.625 V, LPB is only 1.20 V, and there the keeper must carry under 2.5 uA (2 % of 125 uA). With a fixed gate, a follower's current changes by at most a factor e for each UT (31 mV at 85 C) of source voltage. Going from 2.5 to 110 uA therefore needs at least 120 mV, but at 85 C the window is only 50 to 70 mV.

## Fix

- The divider was moved to 0.70 VCC (Rk1 9 um and Rk2 21 um of rhigh, about 27 and 62 kohm, 29 uA from VCC).
- Mk was widened to 30/0.45 um in 3 fingers. It now runs near weak inversion, where its current rises fastest as LPB falls.

The keeper then carries 1.3 uA with IREF present at ff, 85 C and 2.625 V (op), its worst case. Without IREF, LPB reaches about 1.0 V at 2.625 V (0.98 to 1.03 V in the op sweep of nearby sizes at tt), and the lower pairs see about 1.62 V instead of 1.87 V. This still misses 1.5 V. Meeting it needs a change of topology, for example a keeper that senses IREF instead of LPB.

## Other devices over their limits

The results below are the tt runs of the bench, which cover both supply ends and both temperature ends.

| vdd, temp | Vce, LO run | Vce, ramp run | Worst HBT | Thin-oxide, all pairs | Thin-oxide, no VDDD terminal |
|---|---|---|---|---|---|
| 2.375 V, -20 C | 1.371 V | 1.614 V | xvgaq.XQda, ramp | 1.298 V | 1.199 V |
| 2.625 V, -20 C | 1.521 V | 1.822 V | xvgai.XQla1, ramp | 1.294 V | 1.207 V |
| 2.375 V, 85 C | 1.537 V | 1.784 V | xvgai.XQla8, ramp | 1.290 V | 1.178 V |
| 2.625 V, 85 C | 1.763 V | 1.973 V | xvgai.XQla1, ramp | 1.287 V | 1.196 V |

The slow_cold and fast_hot runs give similar results.

| Corner | Vce, LO run | Vce, ramp run | Thin-oxide, all pairs | Thin-oxide, no VDDD terminal |
|---|---|---|---|---|
| slow_cold | 1.397 to 1.803 V | 1.640 to 2.012 V | 1.207 to 1.332 V | 1.163 to 1.332 V |
| fast_hot | 1.339 to 1.753 V | 1.607 to 1.850 V | 1.375 to 1.384 V | 1.085 to 1.184 V |

- The highest Vce of the ramp run does not come from the time without IREF. It comes while IREF rises (47 to 53 ns). The follower emitters ep and en fall by about 0.6 V as their current sources turn on. Ccp and Ccn couple this step into the lower-pair bases, which drop to about 0.62 V and recover through Rbp and Rbn with a time constant of about 5 ns. At 2.625 V and 85 C, xvgai.XQla1 sees 1.97 V (c 2.04 V, b 0.63 V, e 0.07 V at 50.7 ns). The largest value before 40 ns is 1.62 V.
- In the LO run, the lower pairs stay at 1.24 to 1.27 V within a state. They reach 1.76 V for about 0.2 ns, 0.3 to 0.4 ns after the change from state 0 to state 4 (xvgaq.XQla1 at 2.625 V and 85 C: c 2.23 V, b 1.17 V, e 0.46 V at 1.11 ns).
- The PPF trim switch XMT2P has its gate at VDDD while its channel is pulled to -0.09 V through the trim capacitors during the IREF step. This gives 1.29 V gate to channel, above VDDD.
- In the LO run, the drain of the DAC switch xvgaq.XMs1 (the lower-pair emitter node t1) rises above 1.2 V against its body during the same transient after the state change. It reaches 1.207 V at tt, 2.625 V and -20 C (d 1.207 V, g 0.875 V, s 0.316 V at 1.06 ns) and 1.332 V at slow_cold, 2.625 V and -20 C (d 1.332 V, g 0.842 V, s 0.222 V at 1.26 ns).
- At fast_hot, the gate of XMT2P (VDDD, 1.32 V) reaches 1.38 V against its channel during the IREF step.

The figure lv_analog_max_v leaves out the terminal pairs that touch a VDDD-driven net. These are the decoder's nets, the trim pins GT and ST, VDDD itself, and the outputs of the thin-oxide inverters supplied from VDDD. The decoder's standard cells are not counted.
