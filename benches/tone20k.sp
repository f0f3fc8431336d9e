* ============================================================================
* tone20k.sp  2 Vpp 20 kHz tone, gain
* ============================================================================
.include cells/sequencer.spice
.include cells/ladder.spice
.include cells/khulp.spice
.model khulp_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/khulp_seq.vvp"]

* The tone starts at a zero crossing when the integrators are released.
* khulp.tone_bench solves t_pre and pre_1 to pre_8 from the run's own array,
* so that the ladder is on the tone's steady state from t_pre on.
.param t_pd   = 1u
.param t_tone = 25.6u
.param t_down = 1
.param clocks = 1e6
.include @preroll@
.func tau() {max(time-t_tone, 0)}
bsens   sens 0 v = {vdd/2} + sin(2*pi*20k*tau())
+       + (tau() < t_pre ? pre_1*sin(1*pi*tau()/t_pre) + pre_2*sin(2*pi*tau()/t_pre)
+                        + pre_3*sin(3*pi*tau()/t_pre) + pre_4*sin(4*pi*tau()/t_pre)
+                        + pre_5*sin(5*pi*tau()/t_pre) + pre_6*sin(6*pi*tau()/t_pre)
+                        + pre_7*sin(7*pi*tau()/t_pre) + pre_8*sin(8*pi*tau()/t_pre) : 0)
.include benches/filter_fixture.spice
.csparam tone_start_s = 't_tone'
.csparam supply_v     = 'vdd'

* The integrator outputs, vcm and vout are kept beside the held samples, so
* the post can say where distortion arises and read the output offset.
.control
save v(adca) v(adcb) v(xdut.rst) v(xdut.vcm) v(vout) v(xdut.v3) v(xdut.xladder.v1) v(xdut.xladder.v2)
* xtrtol 21 from here, three times the configuration's 7: every figure that
* this deck's rows read held its pair at 7 (KHULP Design Notes, section 6.9),
* for 31% fewer time points.
option xtrtol=21
tran 50n 197u 0 100n uic
rusage time totiter accept rejected
meas tran release_s when v(xdut.rst)=1.5 fall=1
let release_us        = release_s * 1e6
let tone_start_us     = tone_start_s * 1e6
let adc_first_hold_us = adc_first_hold_s * 1e6
let adc_hold_us       = adc_hold_s * 1e6
echo "release_us = $&release_us"
echo "tone_start_us = $&tone_start_us"
echo "adc_first_hold_us = $&adc_first_hold_us"
echo "adc_hold_us = $&adc_hold_us"
echo "supply_v = $&supply_v"
wrdata held.txt v(adca)-v(adcb)
wrdata vcm.txt v(xdut.vcm)
wrdata nodes.txt v(vout) v(xdut.v3) v(xdut.xladder.v1) v(xdut.xladder.v2)
.endc
.end
