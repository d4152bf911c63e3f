Test sequencer
==============

The sequencer is not built yet. This page holds the rules that its design and its bench must
follow, so that they are fixed before the logic is written.

Frame
-----

TDI is sampled on the rising edge of TCK. TDI idles low. A frame is a start bit of value 1,
then mode[1:0], sel[1:0] and a parity bit, most significant bit first. Parity is even over
mode, sel and the parity bit together, so the five bits after the start bit hold an even
number of ones. The start bit is not counted. A frame takes effect on the TCK edge that shifts
in its parity bit, and a frame with bad parity is dropped with the state unchanged.

For example, sweep mode with the detector selected (mode = 10, sel = 01) is sent as the
bits 1, 1, 0, 0, 1, 0.

Power-up and reset
------------------

EN low resets the logic asynchronously and its release is synchronised to TCK. EN must be
held low from power-up until VCC is within 1.5 to 1.6 V, and for at least 10 ns or 4 TCK
periods after that, whichever is longer. A macro whose EN is tied to VCC gets no reset, so
its mode and counter are undefined and it may ignore G[3:0]. In reset the outputs are the
normal-mode ones (code = G, TEST open), so the macro works with TCK stopped once EN has been
low.
