* ============================================================================
* active.sp  supply current of the running filter
* ============================================================================
.include cells/sequencer.spice
.include cells/ladder.spice
.include cells/khulp.spice
.model khulp_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/khulp_seq.vvp"]

.param t_pd   = 1u
.param t_down = 1
.param clocks = 1e6
vsens   sens 0 sin({vdd/2} 1 10k 25.6u 0 0)
.include benches/filter_fixture.spice

* ten whole clock periods once the integrators run
.control
save i(vsupa) i(vsupd) i(viref)
tran 50n 40.1u 0 100n uic
rusage time totiter accept rejected
meas tran ia avg i(vsupa) from=35.1u to=40.1u
meas tran id avg i(vsupd) from=35.1u to=40.1u
meas tran ir avg i(viref) from=35.1u to=40.1u
let idd_ma = (ir - ia - id) * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
