* GERM macro: the mixer core with the test sequencer, co-simulated from its RTL

* The sequencer runs in Icarus through d_cosim. The compiled RTL (germ_seq.vvp, which
* bench/sweep.tcl builds in the run folder) is looked up in the folder that ngspice runs in.
* XSPICE vectors take no bracketed names, so the bus bits are g3 to g0 here
.subckt germ vcc gnd rfp rfn lo ifp ifn test iref en g3 g2 g1 g0 tck tdi
xcore vcc gnd rfp rfn lo ifp ifn test iref en code3 code2 code1 code0 sel1 sel0 germ_core

* standard-cell input loads
xltck tck gnd cparasitic C=3f
xltdi tdi gnd cparasitic C=3f
xlen en gnd cparasitic C=3f
xlg3 g3 gnd cparasitic C=3f
xlg2 g2 gnd cparasitic C=3f
xlg1 g1 gnd cparasitic C=3f
xlg0 g0 gnd cparasitic C=3f

* logic
ain [tck tdi en g3 g2 g1 g0] [dtck dtdi den dg3 dg2 dg1 dg0] germ_logic_in
aseq [dtck dtdi den dg3 dg2 dg1 dg0] [dsel1 dsel0 dcode3 dcode2 dcode1 dcode0] germ_logic_seq
aout [dsel1 dsel0 dcode3 dcode2 dcode1 dcode0] [osel1 osel0 ocode3 ocode2 ocode1 ocode0] germ_logic_out

* output drive: 1.4 kohm is the rise slope of the 1.5 V typical library's sg13g2_buf_2
* (1 ns per pF) over ln 2
rsel1 osel1 sel1 1.4k
rsel0 osel0 sel0 1.4k
rcode3 ocode3 code3 1.4k
rcode2 ocode2 code2 1.4k
rcode1 ocode1 code1 1.4k
rcode0 ocode0 code0 1.4k

* d_cosim delay: clock to output of an sg13g2_dfrbp_1 with a light load at 1.5 V typical
.model germ_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model germ_logic_seq d_cosim(simulation="ivlng" sim_args=["germ_seq.vvp"] delay=170p)
.model germ_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p)
.ends germ
