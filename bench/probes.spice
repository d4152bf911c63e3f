* node voltages of every HBT in bench/hbt.txt and every MOS in bench/clamps_thin.txt and bench/clamps_thick.txt, for meas/devices.tcl;
* tests/netlists.test holds the lists to the built netlists, and meas/devices.tcl fails on a node left out here
.save v(vcc) v(xdut.xcore.xbias.qb) v(xdut.xcore.xbias.gs) v(xdut.xcore.emp) v(xdut.xcore.xgm.b1)
+ v(xdut.xcore.xgm.e1) v(xdut.xcore.emn) v(xdut.xcore.xgm.b2) v(xdut.xcore.xgm.e2)
+ v(xdut.xcore.crep) v(xdut.xcore.xgm.brep) v(xdut.xcore.xgm.erep) v(xdut.xcore.lon) v(lo)
+ v(xdut.xcore.xbal.tail) v(xdut.xcore.lop) v(xdut.xcore.xbal.vbb) v(xdut.xcore.outp)
+ v(xdut.xcore.outn) v(ifn) v(xdut.xcore.xif.bp) v(xdut.xcore.xif.e1) v(ifp) v(xdut.xcore.xif.bn)
+ v(xdut.xcore.xif.e2) v(xdut.xcore.ibif) v(xdut.xcore.xif.brep) v(xdut.xcore.xif.erep)
+ v(xdut.xcore.xdet.det_out) v(xdut.xcore.xdet.det_base) v(xdut.xcore.xdet.det_emitter)
+ v(xdut.xcore.xdet.replica) v(xdut.xcore.xdet.replica_emitter) v(xdut.xcore.enfb)
+ v(xdut.xcore.enf2b) v(en) v(xdut.xcore.xdet.en_b) v(xdut.xcore.ibal)
.control
set probes = ( v(vcc) v(xdut.xcore.xbias.qb) v(xdut.xcore.xbias.gs) v(xdut.xcore.emp) v(xdut.xcore.xgm.b1) v(xdut.xcore.xgm.e1) v(xdut.xcore.emn) v(xdut.xcore.xgm.b2) v(xdut.xcore.xgm.e2) v(xdut.xcore.crep) v(xdut.xcore.xgm.brep) v(xdut.xcore.xgm.erep) v(xdut.xcore.lon) v(lo) v(xdut.xcore.xbal.tail) v(xdut.xcore.lop) v(xdut.xcore.xbal.vbb) v(xdut.xcore.outp) v(xdut.xcore.outn) v(ifn) v(xdut.xcore.xif.bp) v(xdut.xcore.xif.e1) v(ifp) v(xdut.xcore.xif.bn) v(xdut.xcore.xif.e2) v(xdut.xcore.ibif) v(xdut.xcore.xif.brep) v(xdut.xcore.xif.erep) v(xdut.xcore.xdet.det_out) v(xdut.xcore.xdet.det_base) v(xdut.xcore.xdet.det_emitter) v(xdut.xcore.xdet.replica) v(xdut.xcore.xdet.replica_emitter) v(xdut.xcore.enfb) v(xdut.xcore.enf2b) v(en) v(xdut.xcore.xdet.en_b) v(xdut.xcore.ibal) )
.endc
