Design failures
===============

Each failure met while the first core was designed, with its cause and its fix. The runs named
here are scratch ngspice runs of the schematic at the typical corner unless stated.

LO match shorted the balun bias
-------------------------------

The first LO network was a series DC block followed by a shunt inductor to ground at the lo pad.
The inductor also grounded the balun's base bias, so the balun carried no current and the quad
saw no LO. The network is now a DC block and a series inductor (60 pH), which leaves the pad at
the balun's own bias and gives about 190 mV peak differential at the quad bases at typical.

IF amplifier lost gain after the RF was turned on
-------------------------------------------------

At code 0 the gain dropped by 1.2 dB from -30 to -14 dBm, of which the transconductor alone took
0.2 dB and the quad 0.3 dB. The rest was the IF amplifier, whose inputs were coupled through
1.8 pF into 3 kohm of base bias. When the RF is turned on, rectification in the transconductor
lowers the quad outputs by a few millivolts in common mode. Through the coupling capacitors this
step reached both IF bases and recovered with a 5 ns time constant, so the IF pair ran about 10%
short of its current inside the measurement window. The fix has three parts: coupling of 0.6 pF
into 1.5 kohm (under 1 ns), a shared 30 ohm emitter resistor that degenerates the common mode
only, and a replica whose base resistor is eight times the pair's, so the base-current drop no
longer shifts the bias. The compression at code 0 fell to 0.36 dB.

Balun tail starved at slow_cold
-------------------------------

With a 2 kohm and 6.8 kohm divider and narrow switches, the balun bases sat near 1.0 V at
slow_cold and the tail NMOS was left with 0.11 V, in its linear region. The divider is now
1.5 kohm and 7 kohm with 4 um switches.

Loop-gain measurement read the wrong margin
-------------------------------------------

The first version of meas/loopgain.tcl took the current-injection ratio with the wrong sign and
read 191 degrees on a loop whose margin is 65.7 degrees. The test that runs a loaded loop of known
gain through ngspice caught it. The ratio now follows the probe's sign, and the test reads 65.66.

Conversion gain short at slow_hot
---------------------------------

The first full core gave 9.3 dB at typical but 5.0 dB at slow_hot (ss, 1.5 V, 85 C), under the
6 dB limit. The quad loads went from 120 to 140 ohm, and the IF pair from 2.5 mA with 130 ohm
loads and 4 ohm emitters to 3 mA with 140 ohm loads and 3 ohm emitters. A larger balun current
(8 mA into 22 ohm) was tried as well and bought only 0.6 dB, because the swing at the quad bases
is set by the pole there rather than by the current, so the balun stayed at 6 mA. With the new
sizes, scratch runs gave 7.3 dB at slow_hot and 11.7 dB at typical, 30.3 mW at typical without the
detector, and 0.51 dB of compression at code 0 at fast_cold.

Bench slips
-----------

The large bench first printed a largest Vce of 12 V. Its list was made with vector(13), which
holds 0 to 12 rather than zeros, and the last entry was never overwritten. The list is now
cleared with vector(n) * 0. The same list also held the Vds of the NMOS that holds the replica
collector, which is no HBT. It was taken out, and the figure, 1.28 V at fast_cold, is an HBT's.

The noise bench first saved only the IF nodes with .save, and ngspice then kept no data for
.noise ("no data saved for Noise analysis"). The .noise runs now come first with everything
saved, and the transient that follows saves only the IF nodes.

Open warnings
-------------

Every transient logs OSDI warnings from the kit's r3_cmc resistor model that V(i2,c) or V(i1,c)
is greater than specified by vmax, for resistors whose terminals sit near VCC over the grounded
substrate (the quad and balun loads, the DAC branches, the centre tap). The warning comes from
the model's own voltage check. It has not been traced further, and no figure is derived from it.
