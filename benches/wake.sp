* ============================================================================
* wake.sp  power-down release to ready, input 0.8 V above mid-supply
* ============================================================================
.include cells/sequencer.spice
.include cells/ladder.spice
.include cells/khulp.spice
.model khulp_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/khulp_seq.vvp"]

.param t_pd   = 5u
.param t_down = 1
.param clocks = 1e6
vsens   sens 0 {vdd/2+0.8}
.include benches/filter_fixture.spice

* The run ends 20 us after the ideal ladder is within 0.1% of the step, so
* that the last 20 samples decide the final value.
.control
save v(adca) v(adcb) v(xdut.rst) v(ready) v(iref) v(vout)
* xtrtol 21 from here, three times the configuration's 7: the ready time and
* margin held their pair at 7 (KHULP Design Notes, section 6.9), for 31%
* fewer time points.
option xtrtol=21
tran 50n 250u 0 100n uic
rusage time totiter accept rejected
meas tran release_s when v(xdut.rst)=1.5 fall=1
meas tran ready_s when v(ready)=0.6 rise=1
meas tran iref_min_v min v(iref)
meas tran iref_max_v max v(iref)
let release_us        = release_s * 1e6
let ready_rise_us     = ready_s * 1e6
let pd_release_us     = pd_release_s * 1e6
let adc_first_hold_us = adc_first_hold_s * 1e6
let adc_hold_us       = adc_hold_s * 1e6
echo "release_us = $&release_us"
echo "ready_rise_us = $&ready_rise_us"
echo "pd_release_us = $&pd_release_us"
echo "adc_first_hold_us = $&adc_first_hold_us"
echo "adc_hold_us = $&adc_hold_us"
echo "iref_min_v = $&iref_min_v"
echo "iref_max_v = $&iref_max_v"
wrdata held.txt v(adca)-v(adcb)
wrdata nodes.txt v(vout)
.endc
.end
