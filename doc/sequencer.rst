Test sequencer
==============

The test sequencer (rtl/germ_seq.sv) sets the gain code that reaches the DAC and the selection
of the test mux. It runs on TCK from VCC, with the kit's standard cells at 1.5 V, and has 17
flip-flops: a two-stage reset synchroniser, the frame receiver, the mode, the selection and the
sweep counter.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - code[3:0] to the DAC
     - sel[1:0] to the mux
   * - 00 normal
     - G[3:0], passed through without a clock
     - 00 (TEST open)
   * - 01 observe
     - G[3:0]
     - as framed: 01 detector, 10 transconductor bias, 11 IF common mode
   * - 10 sweep
     - counter, 0 when the frame lands, +1 on each later rising TCK edge, 15 wraps to 0
     - as framed
   * - 11 hold
     - counter, frozen at its value
     - as framed

Frame
-----

TDI is sampled on the rising edge of TCK and idles low. A frame is a start bit of value 1,
then mode[1:0], sel[1:0] and a parity bit, most significant bit first. Parity is even over
mode, sel and the parity bit together, so the five bits after the start bit hold an even
number of ones. The start bit is not counted. A frame takes effect on the TCK edge that shifts
in its parity bit, and that edge already belongs to the new mode: a hold frame that lands
during a sweep freezes the count shown just before it. A frame with bad parity is dropped with
the state unchanged.

For example, sweep mode with the detector selected (mode = 10, sel = 01) is sent as the
bits 1, 1, 0, 0, 1, 0.

A line that idles high is read as a run of start bits and frames of ones, whose parity is odd,
so nothing lands while it stays high. When it falls after a run of n high bits counted from the
receiver's idle state, the last partial frame can land: n = 1 (mod 6) lands normal mode, n = 3
(mod 6) hold mode with sel 00 and n = 5 (mod 6) hold mode with sel 11. A UART-style tester (idle
high, start bit 0, least significant bit first) therefore does not talk to the sequencer. Its
frames are decoded as the rule above says and the testbench checks that decoding, but the
result depends on the idle time before each byte.

Power-up and reset
------------------

EN low resets the logic asynchronously, and its release is synchronised to TCK, so the receiver
and the counter start on the second rising TCK edge after EN rises. EN must be held low from
power-up until VCC is within 1.5 to 1.6 V, and for at least 10 ns or 4 TCK periods after that,
whichever is longer. A macro whose EN is tied to VCC gets no reset, so its mode and counter are
undefined and it may ignore G[3:0]. Every bench of the whole circuit starts with EN low. In
reset the outputs are the normal-mode ones (code = G, TEST open), so the macro works with TCK
stopped once EN has been low.

Verification
------------

The testbench (bench/germ_seq_tb.sv) holds its own behavioural model of the sequencer and
compares code and sel with it twice in every TCK cycle and while TCK is stopped. It runs
directed cases (every mode and selection, the wrap from 15 to 0, hold, a frame with bad parity,
a line idling high, UART-style bytes, EN falling in mid-frame, TCK stopped after reset, G
changing in normal and observe modes) and then 6000 random actions from a fixed seed. The reset
test (bench/germ_seq_reset_tb.sv) starts with every input unknown and counts the output bits
that are still unknown with EN low, after EN rises with TCK stopped and after the first TCK
edges. Both run in Icarus from bench/seq.tcl, the seq bench of signoff/germ.toml.

The whole circuit runs the RTL through d_cosim in spice/germ.spice, where the outputs reach the
DAC and the mux through 1.4 kohm, the output resistance of an sg13g2_buf_2 at 1.5 V.

Implementation
--------------

flow/run.tcl takes germ_seq through the kit's stock OpenROAD flow with TCK at 2 ns, the slow
corner at 1.35 V and 125 C and the fast corner at 1.65 V and -40 C, and a 5% derate on cells
and wires (flow/germ_seq/constraint.sdc). Inputs are driven by an sg13g2_buf_4 with 0.1 to
0.4 ns of input delay, and each output carries 80 fF (the DAC's widest switch and its route)
with 0.4 ns of output delay. Its figures are in the datasheet.
