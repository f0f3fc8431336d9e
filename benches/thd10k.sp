* ============================================================================
* thd10k.sp  2 Vpp 10 kHz tone through 1 kohm, gain and THD
* ============================================================================
.include cells/sequencer.spice
.include cells/ladder.spice
.include cells/khulp.spice
.model khulp_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/khulp_seq.vvp"]

* tone starts at a zero crossing when the integrators are released
.param t_pd   = 1u
.param t_tone = 25.6u
.param t_down = 1
.param clocks = 1e6
vsens   sens 0 sin({vdd/2} 1 10k {t_tone} 0 0)
.include benches/filter_fixture.spice
.csparam tone_start_s = 't_tone'

* The integrator outputs and vout are kept beside the held samples, so the
* post can say where distortion arises.
.control
save v(adca) v(adcb) v(xdut.rst) v(vout) v(xdut.v3) v(xdut.xladder.v1) v(xdut.xladder.v2)
tran 50n 478u 0 100n uic
meas tran release_s when v(xdut.rst)=1.5 fall=1
let release_us        = release_s * 1e6
let tone_start_us     = tone_start_s * 1e6
let adc_first_hold_us = adc_first_hold_s * 1e6
let adc_hold_us       = adc_hold_s * 1e6
echo "release_us = $&release_us"
echo "tone_start_us = $&tone_start_us"
echo "adc_first_hold_us = $&adc_first_hold_us"
echo "adc_hold_us = $&adc_hold_us"
wrdata held.txt v(adca)-v(adcb)
wrdata nodes.txt v(vout) v(xdut.v3) v(xdut.xladder.v1) v(xdut.xladder.v2)
.endc
.end
