* stage_op: output common mode and tail headroom of every stage

.include ../cells/logamp_channel.spice

* supplies and control, awake
VDD vdd 0 {vdd}
VSL sleep 0 0
VIS isolate 0 0
VHO hold 0 0

* sensor at zero behind 1 nF
VSRC src inn dc 0
CSRC src inp 1n
XDUT vdd 0 inp inn out sleep isolate hold logamp_channel
CLOAD out 0 1p

* operating-point guesses for the envelope filter
.include envelope_start.inc

.control
set num_threads=1
op

* rail, replica and input gates
let vdda_v = v(xdut.vdda)
let vcm_v = v(xdut.x3.vcm)
let inp_v = v(inp)
let inn_v = v(inn)
print vdda_v vcm_v inp_v inn_v

* stage output common modes against VCM
let o1_cm_v = (v(xdut.o1p) + v(xdut.o1n))/2
let o2_cm_v = (v(xdut.o2p) + v(xdut.o2n))/2
let o3_cm_v = (v(xdut.o3p) + v(xdut.o3n))/2
let o4_cm_v = (v(xdut.o4p) + v(xdut.o4n))/2
let o5_cm_v = (v(xdut.o5p) + v(xdut.o5n))/2
let o1_vcm_mv = 1000*(o1_cm_v - vcm_v)
let o2_vcm_mv = 1000*(o2_cm_v - vcm_v)
let o3_vcm_mv = 1000*(o3_cm_v - vcm_v)
let o4_vcm_mv = 1000*(o4_cm_v - vcm_v)
let o5_vcm_mv = 1000*(o5_cm_v - vcm_v)
print o1_cm_v o1_vcm_mv o2_cm_v o2_vcm_mv o3_cm_v o3_vcm_mv o4_cm_v o4_vcm_mv o5_cm_v o5_vcm_mv

* spread of the five common modes
let cm_all = vector(5)
let cm_all[0] = o1_cm_v
let cm_all[1] = o2_cm_v
let cm_all[2] = o3_cm_v
let cm_all[3] = o4_cm_v
let cm_all[4] = o5_cm_v
let cm_spread_mv = 1000*(vecmax(cm_all) - vecmin(cm_all))
print cm_spread_mv

* tail drain to VSS
* la_core runs as its extraction, a flat netlist, so a stage tail is x1a_tail rather than x1a.tail
let tail1_vds_v = v(xdut.x3.x1a_tail)
let tail2_vds_v = v(xdut.x3.x2_tail)
let tail3_vds_v = v(xdut.x3.x3_tail)
let tail4_vds_v = v(xdut.x3.x4_tail)
let tail5_vds_v = v(xdut.x3.x5_tail)
print tail1_vds_v tail2_vds_v tail3_vds_v tail4_vds_v tail5_vds_v
.endc
.end
