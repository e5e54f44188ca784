# VGA follower sinks and DAC node at slow_cold

## What failed

- At slow_cold (ss, 2.375 V, -20 C) each input follower's emitter sat at 0.325 V while its sink, an
  sg13_hv_nmos on the sink line NBHV, needed 0.336 V of saturation voltage. The sink carried
  0.674 mA instead of 0.8 mA (operating point of state 4 in the opcheck deck, plain ngspice).
- In the same run the unit source's drain (the DAC node) sat at 0.178 V, 5 mV above its saturation
  voltage of 0.173 V, and a unit carried 0.227 mA. The 2.5 um steering switch dropped 0.3 V.
- The 0.4 um by 5 um bleeds carried 0.56 uA, 0.25 % of a unit, where at most 0.2 % is allowed.

## Cause

The follower emitter sits two Vbe and 0.25 V below VCC, so it is lowest where the supply is low and
Vbe is high. The sink line is made for the bias cell's own density, whose saturation voltage is
about 0.34 V there. The switch's gate drive at slow_cold is VDDD = 1.08 V against a tail near 0.48 V
and a threshold of 0.53 V with body effect.

## Fix

- The follower sinks get their own gate line. One bias unit of NBHV (Mr, 0.2 mA) feeds a thick-oxide
  PMOS mirror of ratio 2 to 1, and the 0.1 mA that comes out sets a 10 um diode (Mn1). The sinks are
  ten times Mn1 (100 um), which puts their saturation voltage near 0.2 V at slow_cold.
- The follower bias rises to 1 mA, so that the peak current into the coupling capacitor and 30 Nx of
  bases leaves margin at the trough of the LO cycle.
- The steering switches are 5 um a unit, and the bleeds are 0.4 um by 8 um.

## Results

Operating point of state 4 at slow_cold, opcheck deck with the new VGA (plain ngspice):

| Quantity | Before | After |
|---|---|---|
| Follower emitter | 0.325 V | 0.317 V |
| Sink saturation voltage | 0.336 V | 0.199 V |
| Sink current | 0.674 mA | 0.837 mA |
| DAC node | 0.178 V | 0.275 V |
| Unit current | 0.227 mA | 0.240 mA |
| Bleed | 0.56 uA | 0.39 uA |
| Supply current at the operating point | 25.7 mA | 27.2 mA |

The supply figure includes the 2 mA of the bench's mixer load. The sink current at slow_cold is
below its nominal 1 mA because the diode Mn1 sits at 0.94 V and the sink at 0.32 V, and the short
device keeps some output conductance.

In a 1.4 ns transient of state 4 at fast_hot (plain ngspice on the opcheck deck, LO of 200 mV, last
0.6 ns), the I VGA's follower emitter current ran from 0.34 mA to 1.87 mA about a mean of 1.11 mA,
so its smallest current is 30 % of its bias. The Q VGA's reached 0.53 mA.

## Open

A GT step scales the I slices' current and moves the I phase. At tt, with the vga bench at state 0,
the phase moved by -1.98 deg from GT = 8 to GT = 2 (amplitude -12 %) and by +1.54 deg to GT = 14
(+12 %). Almost all of it arises between the lower-pair bases and the quad emitters (the bases moved
by 0.45 deg), which is the quad emitter pole moving with the unit's transconductance. The plan's budget
is 1 deg for the final GT step.
