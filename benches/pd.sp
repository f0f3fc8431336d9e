* ============================================================================
* pd.sp  power-down current, clock stopped on the pd edge
* ============================================================================
.include cells/sequencer.spice
.include cells/ladder.spice
.include cells/khulp.spice
.model khulp_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/khulp_seq.vvp"]

* The clock's last pulse ends before t_down, the instant of its next rising
* edge, at which pd rises again.
.param t_pd   = 1u
.param t_down = 30.1u
.param clocks = 60
vsens   sens 0 {vdd/2}
.include benches/filter_fixture.spice

.control
save i(vsupa) i(vsupd) i(viref) v(iref) v(ready)
tran 50n 50u 0 100n uic
rusage time totiter accept rejected
meas tran ia avg i(vsupa) from=40u to=50u
meas tran id avg i(vsupd) from=40u to=50u
meas tran ir avg i(viref) from=40u to=50u
meas tran iref_min_v min v(iref)
meas tran iref_max_v max v(iref)
meas tran ready_v max v(ready) from=40u to=50u
let idd_ua = (ir - ia - id) * 1e6
echo "idd_ua = $&idd_ua"
echo "iref_min_v = $&iref_min_v"
echo "iref_max_v = $&iref_max_v"
echo "ready_v = $&ready_v"
.endc
.end
