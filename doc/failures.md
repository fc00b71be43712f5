# Design failures

Each entry is a failure met while designing vesper-rail, with its cause and the fix.

## Loop gain read as positive feedback at 10 mA

The loop bench gave a loop phase of -180 degrees at 1 mHz at 10 mA, so no phase margin could be read.
The error amplifier's output follows its mirror diode, whose voltage falls as the tail current rises, and
the adaptive bias raises the tail current as vg falls. With the 4 x 5 um mirror in strong inversion this
local loop (vg, isns, tail, vea, vg) had a DC gain of about 2, so with the main loop opened for AC the
forward path had a pole in the right half plane. The mirror was made 20 x 2 um, in weak inversion, which
raises its gm about five times and brings the local gain under 0.6 below the clamp's onset.
