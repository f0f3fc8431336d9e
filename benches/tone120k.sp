* ============================================================================
* tone120k.sp  2 Vpp 120 kHz tone, attenuation
* ============================================================================
.include cells/sequencer.spice
.include cells/ladder.spice
.include cells/khulp.spice
.model khulp_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/khulp_seq.vvp"]

* The tone starts at a zero crossing when the integrators are released, with
* no onset and no pre-roll. The post's Blackman-Harris windows of 6 periods
* shut the 19.1 kHz ring of both start-up transients out of the 120 kHz bin,
* where a pre-roll's terms up to 60 kHz would fall inside the main lobe.
.param t_pd    = 1u
.param t_tone  = 25.6u
.param t_down  = 1
.param clocks  = 1e6
vsens   sens 0 sin({vdd/2} 1 120k {t_tone} 0 0)
.include benches/filter_fixture.spice
.csparam tone_start_s = 't_tone'

.control
save v(adca) v(adcb) v(xdut.rst) v(xdut.vcm) v(vout) v(xdut.v3) v(xdut.xladder.v1) v(xdut.xladder.v2)
tran 50n 187u 0 100n uic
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
wrdata held.txt v(adca)-v(adcb)
wrdata vcm.txt v(xdut.vcm)
wrdata nodes.txt v(vout) v(xdut.v3) v(xdut.xladder.v1) v(xdut.xladder.v2)
.endc
.end
