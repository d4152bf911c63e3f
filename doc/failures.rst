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

Replica base-collector bias above the pair's
---------------------------------------------

The first cut held the replica's collector at the drop of a 50 uA current across 10 kohm, about
0.1 V under the pair's collectors, so the replica ran at 0.455 V of base-collector bias while the
bias bench listed only the pair's 0.359 V. The cascode's reference now follows the quad's base
level: a 2.1 kohm drop from VCC and the base-emitter voltage of an npn13G2 at 50 uA (QD in
germ_bias), so the replica's collector tracks the pair's over supply and temperature. The bias
bench lists the replica beside the pair. At 1.5 V and 0 C the replica reads 0.387 V against the
pair's 0.381 V at slow_cold, and 0.408 V at worst over the 10 mismatch samples (scratch runs of
the bias bench on the schematic).

Balun tail from one minimum device
----------------------------------

The balun's 6 mA tail was mirrored 120 to 1 from a single 1 um by 0.13 um device, and 10
mismatch samples spread the balun's DC drop from 75 to 101 mV. The reference is now two 5 um by
0.26 um fingers at 250 uA and the tail 52 such fingers, a ratio of 26. The longer tail left too
little drain voltage at slow_cold, so the balun's base divider was raised to 1.5 and 10 kohm (tail
at 0.33 V instead of 0.26 V). Over the same samples at slow_cold the drop now spans 84 to 94 mV
(scratch runs of the bias bench on the schematic), and at typical process, 1.5 V and 0 C it spans 81 to 87 mV with the supply current
from 19.6 to 21.3 mA (bias bench, sign-off run of 2026-12-19, with the IF pair already at 4 mA).
The conversion gain did not tighten with it: over the same 10 seeds of conv at tt, on the
extracted core of that run, it spans 10.75 to 12.39 dB, with the LO swing at the quad bases from
169 to 183 mV and the supply power from 31.5 to 34.1 mW. The balun's tail was therefore not the
main source of that spread; the other mirrors of the bias have not been sized for matching yet.

Thin-oxide clamps on the LO and RF
----------------------------------

When disabled, the clamps on lo, on the detector base and on the transconductor bases had their
gates at VCC while the LO swung their channels below ground, up to 1.95 V across thin oxide at
fast_cold. These three are now thick-oxide NMOS (sg13_hv_nmos, 0.3 um by 0.45 um). The off bench
prints the largest gate-to-channel voltage of the thin-oxide MOS on LO and RF nodes (the quad's
PMOS clamps, 1.63 V at fast_cold) and of the thick ones (1.43 V against 3.3 V), in the clean-clone
CI run on the core with the four drawn blocks extracted.

HBTs over 1.5 V while the core comes up
---------------------------------------

Disabled, every HBT with a collector resistor to VCC and its base shorted to its emitter sits at
VCC, 1.6 V at fast_cold, and it stays there until its bias arrives. The first enable bench read
1.755 V at fast_cold, with the IF pair above 1.5 V for 8.3 ns after EN. The fix has three parts.
While disabled, every emitter network and base bias is parked at about 0.55 V from a small
divider in germ_bias, so no HBT sits above about 1.05 V. The pair emitters of the transconductor,
the IF amplifier and the detector return to ground through foot switches that close only after
the bias has settled, about 7 ns after EN through an RC delay, and the replicas have their own
feet, scaled to their currents, that close with EN, so both sides of each mirror see the same
drop. The transconductor's foot closes first, with the release of the quad's clamps, and the IF
amplifier's and the detector's feet about 1.5 ns later, so the transconductor's turn-on does not
disturb a running IF pair. The park
divider draws 24 to 42 uA while disabled (supply_off_ua of the off bench in the same run). Attempts
and figures are in the enable notes below.

Enable edge, four attempts
--------------------------

All were scratch runs of the enable bench on the core with the drawn blocks extracted, at
fast_cold (1.6 V, 0 C), the worst corner for this row, with EN rising at 1 ns (at 0.5 ns in the
fourth), and the fourth also at slow_hot. The clean-clone CI run reads 1.353, 1.311, 1.253 and
1.437 V at tt, slow_cold, slow_hot and fast_cold.

1. Park at 0.39 V and one foot delay of about 7 ns for every pair: 1.581 V. The park divider was
   switched off with EN, so the parked emitters sagged while the feet were still open, and the
   transconductor's foot closed while the quad bases were already carrying the LO and had pumped
   its collectors to 1.69 V. The IF pair then read 1.57 V while the transconductor's turn-on
   stepped the quad outputs down through the IF coupling capacitors.
2. Park at 0.55 V, the divider on until the last foot, weaker foot drivers, and a second stage
   of about 1.5 ns for the transconductor's foot and the quad's clamps: 1.494 V, the IF pair
   again the worst.
3. The same with the IF pair at 4 mA a side (raised for the conversion gain): 1.416 V, the IF
   settling within 0.5 dB 13.5 ns after EN. At slow_hot, though, the IF tone was still growing
   19 ns after EN: the transconductor's turn-on stepped the quad outputs down by 0.5 V into the
   running IF pair's coupling capacitors, and its bias took several nanoseconds to recover.
4. The order swapped: the transconductor's foot and the quad's clamps first, the IF and detector
   feet and the balun's tail about 1.5 ns later (3 ns at slow_hot), so the step reaches the IF
   bases while the IF pair is still parked. 1.437 V at fast_cold and 1.253 V at slow_hot, with
   the IF settled 12.0 and 16.6 ns after EN. The last few percent at slow_hot are the IF pair
   warming up after its foot closes (the npn13G2's self-heating), which its replica does not
   follow. The enable bench runs 24 ns so that the settling is read with margin.

Transconductor drawn, 2.6 dB lost at slow_hot
---------------------------------------------

With only the transconductor extracted and the rest as schematics, conv at slow_hot fell from
6.6 dB to 4.0 dB (scratch runs). The drawn
base nets carry about 8 fF each that the schematic did not have (the 20 um base run from the MIM
up to the HBT row, the via stack and the clamp), and the RF match outside the core was tuned to
the schematic's input. The MIMs were turned so that the base is on the top plate, away from the
substrate, and the match was tuned again to the drawn core: shunt inductor 85 pH instead of 120 pH,
lattice balun 200 pH and 15 fF instead of 300 pH and 10 fF. With the IF amplifier's current
raised from 3 to 4 mA a side, conv at slow_hot reads 7.74 dB on the core with the four drawn
blocks extracted (scratch run, and the clean-clone CI run).

Layout slips
------------

- Magic's rppd and rhigh leave out EXTBlock, so LVS found no resistor. They are now the kit's
  KLayout PCells read into Magic read-only (layout/kitcell.py), like the npn13G2 at Nx = 3.
- An rhigh of 7.044 um put its heads off the 5 nm grid. It is now 7.045 um in the schematic and
  the layout; an rppd of 11.404 um became 11.405 um for the same reason.
- A TopVia1 drawn as large as its TopMetal1 landing broke the 0.42 um enclosure rule; the via is
  now drawn 0.5 um inside the metal.
- Metal1 drawn from a minimum-length NMOS's source and drain pads at the gate pad's height made
  0.16 um notches (M1.b); the wires now leave the pads downward.
- In the quad, ntap contacts painted inside the clamps' well made Magic add nBuLay over the well,
  and the clamps extracted as a pnpMPA; the well tap is drawn as nsd with nsc. Contacts painted
  over the whole width of the HBT rings broke the contact enclosure and npnG2.e rules; one row of
  cuts in each ring side passes.
- In the shunt array, coordinates first given in internal units instead of microns made a 16 mm
  block whose flat GDS reached 2.8 GB before the run was stopped.
- xschem takes a net's name from a label, not from a wire's lab attribute; the first redrawn
  schematics named the inner nets net1, net2 and so on until labels were added.

Bench and measurement slips
---------------------------

The first settling test expected a 1 ns window straddling a step in amplitude to read the
average of the two amplitudes. A single-bin transform does not read that way (a window 0.1 ns
into the larger tone read 0.87 dB short, not 0.46 dB), so the expected settling times were
recomputed from the windows' own readings. Two scratch runs were lost to vector names: the bias
line is xdut.vbias, a port of the core, not xdut.xcore.vbias, and the balun's reference is the
core net ibal.

The README's results table and the datasheet's tables stopped on the run of e09b199, because
their scripts split signoff's values.csv at every comma, and the ptat_mismatch row's place is a
quoted field with a comma in it ("tt, sigma/mean of 10 samples"). Both scripts now read the file
as CSV, and the README shows that statistic in its mismatch column.

Resistor model warnings
-----------------------

Transients and operating points log OSDI warnings from the kit's r3_cmc resistor model: "Irb
current density is greater than specified by jmax" and "V(i1,c) voltage is greater than
specified by vmax". The kit's model cards set neither parameter, so the model's own defaults
apply: jmax is 100 A per um of width and vmax 9.9e9 V. No converged solution comes near those,
and the warnings come and go between mismatch samples of the same bench (28 in one sample of the
bias bench at slow_cold, none in the next), so they come from the solver's trial points while the
operating point is found. The ratings that do matter are the kit's current limits per width,
2 mA/um for rsil, 1.2 mA/um for rppd and 0.6 mA/um for rhigh. Computed from each resistor's
design current and width, the highest is the balun's 2 um loads at 3 mA, 1.5 mA/um or 75% of the
rsil limit; the IF amplifier's loads and tail run at 1 mA/um, and no rppd or rhigh exceeds
0.3 mA/um.

Co-simulation of the sequencer
------------------------------

Three slips were met while bringing the RTL into ngspice through d_cosim, all in `signoff sim`
runs of the sweep bench and short decks at tt on 2026-12-20.

- A d_cosim model whose sim_args names a file that does not exist made ngspice hang with no
  error, after warning that the co-simulator had 0 inputs and 0 outputs. The sweep script now
  compiles the RTL into the run folder and stops if the image is missing before ngspice starts.
- With SystemVerilog `logic` ports on the module that d_cosim loads, Icarus reported no ports
  at all, so every output stayed low. The wrapper rtl/germ_seq_cosim.sv declares its two
  vectors as wires.
- XSPICE vectors do not take bracketed net names (g[3]), and the deck stopped with "Arrays of
  arrays not allowed". spice/germ.spice names the bus bits g3 to g0 inside the macro.

The first sweep run at tt read the model 0.69 dB off the transistors at code 0 and within
0.2 dB elsewhere. The model's card was written as germ_mix(gain0_db=...), and ngspice dropped
the first parameter after the parenthesis, so code 0 ran at the default 0 dB. The cards now
list their parameters without parentheses, and the same run's data then agree within 0.29 dB.

Two-tone floor and the model's intercept
----------------------------------------

The first two-tone runs used -25 and -30 dBm a tone. On the transconductor with its quad
switched by the LO, the third-order products fell only 7.8 dB from -25 to -30 dBm, so the
intercept read at -30 dBm was set by a floor of the simulation near -88 dBm at the loads, not by
the circuit, and the whole core read -5.2 dBm there. At -20 dBm a tone the whole core reads
-1.8 dBm at tt. The whole-core run and the transconductor run of the model bench now use
-20 dBm a tone, where the products sit at least 10 dB over the floor (doc/model.rst).

The model's intercept comes from the transconductor with the quad held switched, as planned,
and reads 2.6 dB higher than the whole core at tt, because the switching quad moves the
transconductor's collectors at twice the LO. The gap is recorded in doc/model.rst, and the
model and the whole core both meet -8 dBm.

A fault that moves the model
----------------------------

The first slip tried for the model fault was the transconductor's emitter resistors drawn four
times smaller. It raised the pair's current, because the replica's resistor stayed, and the
intercept rose by 0.5 dB. Drawn smaller together with the replica's, it fell by only 0.7 dB.
Deeper base-collector bias, a smaller bias decoupling capacitor and larger base resistors moved
it by less than 2 dB, a narrower foot switch by 2.4 dB and the pair drawn at Nx = 1 by 2.8 dB.
The intercept follows the pair's current, so the planted fault draws the replica's reference
source with one finger where thirteen are meant (sixteen when the fault was first tried, which
took it to -11.5 dBm at tt) (tests/faults/bias_replica_one_finger.patch). These were single
runs of the transconductor's two-tone deck at tt with -25 dBm a tone (-20 dBm for the last).

Bias mirrors enlarged for matching, three attempts
--------------------------------------------------

Over the 10 conv samples at tt the conversion gain spread from 10.75 to 12.39 dB and the supply
power from 31.5 to 34.1 mW (clean-clone CI run of 2026-12-20 at commit 720c765). The operating
points of the same seeds at 1.5 V and 0 C (bias bench, branch currents read from the HBTs) put
the largest share in the transconductor pair, 4.06 to 5.45 mA, whose replica and pair devices
each carry the kit's 10% area mismatch per npn13G2 instance, and the next in the IF pair's
replica, 0.458 to 0.495 mA, fed through four small mirrors. All runs below are `signoff sim`
runs on the core with the four drawn blocks extracted.

1. PMOS mirror units of 8 um by 1 um instead of 4 um by 0.5 um, the IREF mirrors at 16 um by
   4 um, and the IF replica fed straight from the bias cell's PMOS reference through ten units.
   The IF replica current then spread by 0.5% instead of 2.6%, but the enable bench read 1.638 V
   at fast_cold with the IF not settled by the end of the run. The gate area on the IREF node
   grew from 14 to 224 um2 and on pref from 50 to 280 um2, so the bias ramped over 10 to 18 ns
   and the transconductor's foot closed before its bias had arrived, with emp still near VCC.
2. PMOS units back at 4 um by 0.5 um: 1.632 V, the IREF node still slow.
3. IREF mirrors back at their first sizes: 1.443 V at fast_cold, the IF settled 12.1 ns after EN.
   The IF replica is fed from the PMOS reference through one mirror of ten units, which removes
   the NMOS and PMOS stages of the IF amplifier's own mirror. Over the same 10 seeds the IF
   replica spans 0.464 to 0.484 mA, the supply current 19.75 to 21.17 mA, and conv at tt gives
   10.96 to 12.72 dB and 31.65 to 33.77 mW. The transconductor pair still spans 4.06 to 5.45 mA,
   which no mirror sizing reaches, because its spread comes from the HBTs themselves.

With the PTAT reference behind the mirrors, the clean-clone CI run of 2026-12-20 at commit
e09b199 gives 10.29 to 11.98 dB and 30.72 to 33.29 mW over the same 10 seeds, on the same
extracted core. The gain's spread is about as wide as before and has moved down with the
typical gain, 11.63 dB in that run. The reference's own output spreads by a sigma of 0.36% in
the same run.

With the held reference line, the mirror cascodes and the emitter sinks, the clean-clone CI run
of 2026-12-20 at commit 5ea4bf5 gives 10.75 to 12.53 dB and 31.70 to 33.94 mW over the same 10
seeds. The supply power at tt rose from 32.19 to 32.58 mW, and the worst sample from 33.29 to
33.94 mW, 1.06 mW under the limit.

Conversion gain at slow devices with fast passives
--------------------------------------------------

conv at slow_hot_fast_passives (ss MOS, wcs HBT, bcs resistors and capacitors, 1.5 V, 85 C)
gave 5.82 dB at code 15 with 142 mV of LO swing at the quad bases, against 11.82 dB and 175 mV at
tt (`signoff sim` runs on the core with the four drawn blocks extracted). Every current came
from IREF, so it stayed fixed while gm = I/VT fell with temperature. The attempts below were
scratch runs of the same conv deck at that corner and at slow_cold, with the mirror widths of
the bias cell scaled to stand for a current law. A factor k is the current against its value at
tt, and PTAT over rppd gives k = 1.31 at slow_hot_fast_passives and 0.83 at slow_cold.

1. The transconductor and the IF amplifier at k = 1.31, the balun's tail fixed: 6.71 dB and
   138 mV. The transconductor alone at 1.31 gave only 6.01 dB, because its larger current loads
   the quad's bases and takes LO swing away, and the IF amplifier alone gave 6.53 dB.
2. The balun's tail at k as well: 7.85 dB and 160 mV. At slow_cold, with everything at 0.83,
   7.96 dB and 136.5 mV, under the 150 mV that the plan asks of the swing. The balun's tail is
   the strongest lever (alone at 1.31 it gave 7.02 dB), and its current sets the swing.
3. The same law with the transconductor at 0.8 and the balun's tail at 1.15 of their former
   currents at tt, which keeps the supply current: 8.35 dB and 177 mV at the hot corner, 8.03 dB
   and 150 mV at slow_cold, and 12.04 dB at tt. This is the law the bias now follows, with the
   transconductor's replica at 13 units of 16 and the balun's tail at 60 fingers of 52. With an
   ideal PTAT source in place of the reference (scratch only), conv read 11.62, 7.89, 8.80,
   8.53 and 13.60 dB at tt, slow_cold, slow_hot, slow_hot_fast_passives and fast_cold, and
   at least 156 mV of swing at every corner.

With germ_ptat in place, `signoff sim` runs of conv read 11.63, 7.73, 8.70, 8.55 and 13.75 dB at
tt, slow_cold, slow_hot, slow_hot_fast_passives and fast_cold, with 200, 155, 180, 181 and
212 mV of LO swing. slow_cold is now the thinnest corner, 1.73 dB over the limit.

PTAT reference, two cuts
------------------------

The reference needs a sigma under 1% over mismatch. The kit gives every npn13G2 instance a 10%
area error whatever its Nx, so a delta-Vbe reference with an 8 to 1 ratio would spread by about
5%, and the reference is built from NMOS in weak inversion over rppd instead. The figures
below are from scratch ngspice runs of the cell alone at the five corners.

1. The first cut followed EN like every other block. It met its law (within 1.65% of T/R2),
   its mismatch (0.36% over 10 seeds) and its loop gain (under -9.6 dB), but took 51 to 115 ns
   after EN to come within 1% of its current. Its weak-inversion gates carry about 12 pF against
   under 1 mS, and a quarter of the area still took 51 to 69 ns while spreading by 0.64%. The
   pairs' feet close 7 ns after EN, so the transconductor would have switched on without its
   bias, which is the case that read 1.64 V in the enable notes above.
2. The core now runs whenever VCC is present and EN switches only its output, which reaches
   100 uA within 1% in 0.4 to 0.9 ns. The core settles within 0.78 to 1.07 us of VCC at 90%,
   so the datasheet keeps EN low for 2 us after power-up, and the enable bench powers the core
   up before it raises EN. Its standby current is 55.5 uA at tt. On the way, a start-up
   sense too weak held the loop above its point at 0 C (8% of law error), the charge that the
   output device draws from its reference when it turns on gave 5 to 20% errors for tens of
   nanoseconds until a matched device on the output resistor's foot returned it, and with EN low
   up to 1 uA left iout until a series switch cut it.
3. The output now runs whenever VCC is present too, so the bias line pref holds its level while
   EN is low (see the enable notes below). With no switch left in the output, the devices that
   served the switching (the series switches, the park devices and the charge return) are gone.

Edges of EN at any timing
-------------------------

The review of the PTAT bias found three cases over 1.5 V collector-emitter: the transconductor at
1.457 V on the rise at fast_cold, the IF pair at 1.586 V on the fall with the LO and RF running,
and the transconductor at 1.685 V at power-up with EN tied to VCC. A scratch deck reproduced all
three without the carriers on the core with the four drawn blocks extracted: a power-up with EN
tied to VCC, then EN low until 1.5 us, high for 30 ns, low for 10 ns and high again, on 20 ps
steps around the edges. The cases were the same: on the rise the transconductor's collectors
rest at VCC, because the quad's clamps tie them to the quad's bases, and the transconductor's
emitter can only sit one base-emitter voltage under its base, about 0.1 V, once it conducts, so
the collectors must come down by some other way. On the fall the IF foot and its park switch
were both on while the foot's gate slowly fell, so they shorted the park line to ground and the
IF bias was pulled down with the foot still closed. The figures below are the largest Vce at
fast_cold from that deck unless stated. The target was 1.40 V, 100 mV inside the limit.

1. Sinks on the quad's emitters (NMOS half the width of the drawn ones), on while EN is
   high, with the quad's clamps released by EN, and the park divider always on with 1.4 pF on
   the park line: the transconductor fell under 1.2 V on every edge, but the IF pair still read
   1.586 V on the fall.
2. Each foot's gate driven from a NAND of EN and a sense of the reference current (a PMOS copy of
   pref into an rhigh resistor), strong pull-downs on the foot gates, and the parks of each
   block's bases and emitters released by EN but engaged only once its foot is open (a NOR of EN
   and the foot's gate): the IF pair's fall was cured, but the detector still read 1.50 V on the
   fall, and the IF pair read 1.456 V on the rise, because its foot closed while pref was still
   slewing back from VCC and its base was 70 mV short of its level.
3. pref held while disabled: the reference's output left on and the two large feeds cut by PMOS
   switches in their drains. The balun then read 1.59 V on the rise, because its reference's
   short was too weak against its feed and its clamps held its emitters while its tail came on,
   and the detector 1.55 V on the fall, because its bias was pulled before its foot opened.
   With a 4 um short, the balun's clamps on the second stage's park signal, the detector's bias
   held until it is parked and EN in the second stage's NAND, the IF pair still read 1.444 V on
   the rise, its foot closing 2.5 ns after EN before its bases had settled.
4. The second stage's delay after the first raised from 0.15 to 0.6 pF, and weak pull-ups on
   both foot gates, so each foot closes over a few nanoseconds: every edge under 1.31 V, and the
   transconductor no longer closed before the sinks had pulled its collectors down. At power-up
   with EN tied to VCC, the IF pair read 1.43 V, because the senses tripped at 38% of the
   reference's final current.
5. The sense resistors shortened from 60 to 30 um, so the senses trip near 60%: 1.357 V at
   power-up, the worst case, and 1.364 V once the mirror changes below were merged, at five
   corners. The feet close 5 to 12 ns (the transconductor) and 11 to 18 ns (the others) after EN.

With the LO at 0 dBm and the RF at -14 dBm on 0.5 ps steps, `signoff sim` runs of the enable
bench at commit 39a10a1 read a largest Vce of 1.304, 1.288, 1.273, 1.347 and 1.364 V at tt,
slow_cold, slow_hot, slow_hot_fast_passives and fast_cold. The power-up with EN tied to VCC is
the worst case at tt and at the cold corners, and the fall at the hot ones. The IF output is
within 0.5 dB of its final level 10.1 to 15.9 ns after EN rises. Every edge at every corner
stays under the 1.40 V target.

Bias mirrors on their law, three attempts
-----------------------------------------

The review found the IF amplifier's PMOS feed in its linear region at the hot corners and the
balun's tail device 0.3 V under its reference, so the IF pair ran 8.9% and the balun's tail 8.5%
under the law at slow_hot_fast_passives. All runs were `signoff sim` runs of the bias bench at
each corner's own supply and temperature on the core with the four drawn blocks extracted.

1. Wider or shorter PMOS units (8u/0.5u, 5u/0.4u) gained nothing.
2. A cascode under the reference diode, whose gate follows the IF replica's collector through an
   NMOS follower biased by IREF, and a cascode on the transconductor replica's feed on the same
   gate line, so the reference and both large feeds see the same drain voltage. The balun's
   reference got an HBT on its drain at the tail's level and a follower on the tail's gate. The
   IF pair then came within -4.6 to +2.3% of the law, the balun's tail within -5.9 to +1.6%.
   In the whole core the balun's loop overshot when its tail came on, drove its tail to 1.5 V
   under its collectors, and read 1.44 to 1.55 V on the edges of EN, so the balun's part was
   left out.
3. A cascode on the balun's feed had 0.08 to 0.2 V of headroom and made
   slow_hot_fast_passives worse (-8.5%).

The best cut keeps the PMOS cascodes of attempt 2 and the balun as before, with its tail trimmed
to 57 fingers for 7.2 mA at tt: -7.2 to +4.4% against the law (doc/bias.rst). The largest
remaining causes are the base currents that the replicas lose at the hot wcs corners and the
balun's short-channel tail. The miss stands in signoff/pending (mirror_law).

The replica's collector level now comes from a PTAT sink through rsil and rppd. With the
resistor first calibrated against the balun of attempt 2, the pair's and the replica's Vbc
disagreed by up to 8.5 mV. RQT was then trimmed from 1.6 to 1.7 um, after trials between 1.5 and
2.1 um, to within 4.5 mV at every corner in both the bias bench's runs at 1.5 V
and 0 C and at each corner's own conditions.
