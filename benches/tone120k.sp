* ============================================================================
* tone120k.sp  2 Vpp 120 kHz tone, attenuation
* ============================================================================
.include cells/sequencer.spice
.include cells/ladder.spice
.include cells/khulp.spice
.model khulp_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/khulp_seq.vvp"]

* The tone rises under a 50 us raised cosine from the integrators' release.
* A step-started tone leaves the 19.3 kHz start-up ring at about -52 dB of
* the 2.3 mV output 300 us later, the onset at -77 dB by 280 us.
* The held samples carry 2.3 mV of tone. At reltol 1e-4 the bench ADC's
* hold transfer jumps by up to 180 uV from sample to sample (1e-4 of the
* 1.5 V plate), 3 uV at 1e-5. This deck at 1e-5 met its rows at every
* corner but took the whole CI run to 118 min, so it stays at the common
* 1e-4 (KHULP Design Notes, section 3.10).
.param t_pd    = 1u
.param t_tone  = 25.6u
.param t_onset = 50u
.param t_down  = 1
.param clocks  = 1e6
bsens   sens 0 v = {vdd/2} + 0.5*(1-cos(pi*min(max(time-t_tone,0),t_onset)/t_onset))
+                * sin(2*pi*120k*max(time-t_tone,0))
.include benches/filter_fixture.spice
.csparam tone_start_s = 't_tone'

.control
save v(adca) v(adcb) v(xdut.rst) v(xdut.vcm) v(vout) v(xdut.v3) v(xdut.xladder.v1) v(xdut.xladder.v2)
tran 50n 358u 0 100n uic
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
