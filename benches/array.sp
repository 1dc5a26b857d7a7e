Whole macro with the mapped sequencer, whole test sequence
.param vdd=1.2
.param range_fast=-1
.include range.inc
.param tstop={fast > 0.5 ? 560n : 700n}

.include ../spice/tobra_tag.sp
.include ../build/synth/tobra_tag_ctrl.sp
.model tobra_tag_master d_cosim simulation="ivlng" delay=250p sim_args=["$ROOT/build/cosim/array.vvp"]
.include macro.inc

.save v(vdd) v(done) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7)
.tran 0.25n {tstop}

.control
run
.include error_count.inc
let errors = sequence_errors
print errors
rusage all
.endc
.end
