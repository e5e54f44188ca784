# VGA input amplitude moves with the code

## What was seen

With the Q VGA held at code 0, the I VGA's differential lower-pair input at 24.125 GHz read
83.6 mV at code 15, 79.0 mV at code 14, 78.4 mV at code 12 and 87.9 mV at code 3 for a constant
filter output. The output per unit code moves by the same amount, so the weights are up to 5 % off
and the RMS phase error at tt is 1.23 degrees after trim where quantisation alone gives 0.35.

## What was tried

Splitting the dummy pair into four sub-pairs sized like the slices, so that each slice always has
one identical pair on, made the variation larger, not smaller. The follower's input (the filter
output) moves by only 0.5 % over the same codes, so the change is in the load on the follower's
emitter.

## Status

The cause is not found yet. The design keeps one dummy pair per VGA. The figures stand within the
specification at tt (rotate and walk), and the margin this costs at the corners and with mismatch is
shown by the rotate rows.
