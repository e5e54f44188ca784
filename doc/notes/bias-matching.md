# Reference mirror and PMOS master sized for matching

## What failed

Every current in the macro is a copy of IREF through Mir and Mn1 and then through the PMOS master
Mpm. Mir and Mn1 were thick-oxide NMOS of 1.25 × 0.45 um (0.56 um²), so the supply current spread
with their mismatch. `signoff sim signoff/picvex.toml opcheck --corner tt --samples 20` (state 4,
GT 8, ST 4, operating point) read 29.60 mA on the nominal die and 26.49 to 31.61 mA over the 20
samples (sigma 1.48 mA), with 8 samples above 30 mA.

## Matching figures

We used the kit's own mismatch model (the ngspice mismatch parameters of the thick-oxide MOS,
which the samples draw from). Each device gets a threshold shift of sigma A/sqrt(W L) and a
mobility factor of sigma B/sqrt(W L), with W L in um²:

| Device | A (Vt) | B (mobility) |
|---|---|---|
| sg13_hv_nmos | 7 mV um | 0.5 % um |
| sg13_hv_pmos | 4.5 mV um | 0.4 % um |

The current error of one device is then about gm/I times the Vt shift, plus B. We took gm/I from
plain ngspice operating points at tt and 27 C of each device as a diode at its own current:

| Device | Size (um) | Current | gm/I (1/V) | Current sigma, one device | Pair |
|---|---|---|---|---|---|
| Mir, Mn1 as drawn | 1.25 / 0.45 | 50 uA | 3.6 | 3.4 % | 4.8 % |
| Mir, Mn1 now | 10 / 3.6 | 50 uA | 3.4 | 0.41 % | 0.58 % |
| Mpm as drawn | 10 / 0.5 | 50 uA | 4.9 | 1.0 % | |
| Mpm now | 20 / 1 | 50 uA | 4.75 | 0.49 % | |
| Mnh (unchanged) | 5 / 0.45 | 200 uA | 5.1 | 2.4 % | |

The old pair's 4.8 % on 29.6 mA is 1.4 mA, which is the measured spread. Every PMOS copy of the
master keeps L = 1 um and the same width per uA (Mph 80 um, Mpl 20 um, Mpb 50 um and the DAC
reference copies), so that the master matches each copy to about 0.5 %.

Mnh stays at 5 × 0.45 um. Every thick-oxide sink of the input stage, the output stage and the VGA
followers (about 18 mA together) copies its Vgs at L = 0.45 um, the drawn VGA's included, so it can
only grow with its current. It is now the largest mismatch term.

## Results

All runs are `signoff sim signoff/picvex.toml opcheck --corner tt --samples 20` (schematic bias,
extracted filter and VGAs, the same 20 fixed seeds):

| Circuit | Nominal die (mA) | Samples (mA) | Sigma (mA) |
|---|---|---|---|
| Mir and Mn1 at 1.25 × 0.45 um, master at 10 × 0.5 um | 29.60 | 26.49 to 31.61 | 1.48 |
| Mir and Mn1 at 10 × 3.6 um, master and copies at L = 1 um | 28.30 | 27.18 to 29.26 | 0.59 |
| The same with the GT reference and the skew bank of this round | 28.39 | 27.30 to 29.50 | 0.58 |

The worst sample now sits 3.9 % above the nominal die. The nominal current fell by 1.3 mA because
the currents came back to their design values. With the short mirror, Mn1 carried 52.1 uA (its
drain at 1.48 V against Mir's 1.11 V), and the short PMOS copies ran above their width ratio (Mph
210.7 uA, 4.04 times Mn1). Now Mn1 carries 50.15 uA and Mph 201.2 uA (4.01 times). The input-stage
sink reads 4.35 mA against 4.52 mA before.

With every change of this round, `signoff sim signoff/picvex.toml supply --corner tt --samples 0`
reads 28.47 mA (29.60 mA in the last CI run), and `signoff sim signoff/picvex.toml swing --corner
slow_cold --samples 0` gives 211.0 mV into the mixer quad (214 mV in that run) with the smallest
follower current at 0.207 of its mean. The headroom bench was not run again.

The planted fault (the I reference diode at a tenth of its width) still raises the operating-point
supply current, to 39.0 mA against 28.2 mA (opcheck, tt, nominal die, with the I reference copy at
300 uA as first centred).

The first clean-clone sign-off after this change (commit dd06197) could not plant the diode-width
fault: the patch had been written against the I reference copy's first comment (300 uA), which was
changed again with the resized bank, so its context no longer matched and `patch` refused it. The
patch was written again against the bias cell as drawn and was caught in the next run (supply, tt,
clean-clone run of commit 974f6fc).
