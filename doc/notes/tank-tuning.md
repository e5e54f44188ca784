# Load tanks resonated far from 24 GHz

## What failed

The first inbuf and outbuf coils (350 pH and 300 pH) were sized from estimated device capacitance.
An AC sweep of the whole first-cut chain (plain ngspice on the schematic, tt) put the inbuf collector peak near 60 GHz and the summing-node
peak near 32 GHz, so the output was 32 mV for a 200 mV EMF, ten times short.

## Cause

The load capacitance was far smaller than estimated, and the rsil shunts that set the tank Q carry
a substrate capacitance that grows with their length. Every change of shunt length therefore moved
the resonance as well as the Q.

## Fix

The shunts were fixed first (550 ohm, rsil 1 um by 78 um across each coil) and the coils were then
tuned with the shunts in place: 2.2 nH for the input stage and 0.51 nH for the summing node. In the same
sweep the AC gain at 24.125 GHz became 4.4 for the input stage and 8.7 from lower-pair base to summing node.
