* ============================================================================
* noise_buffer.sp  output buffer noise into the ADC capacitor
* ============================================================================
* Filled in by khulp.noise_bench: @header@ and @cells@ become the corner's
* header and netlist.
.include @header@
.include @cells@
vsup   vdda 0 {vdd}
vin    in   0 {vdd/2} ac 1
ibias  ib   0 10u
xbuf   in out out ib vdda 0 buffer
xcs    out 0 cap_cmim w=36.35u l=36.35u
.noise v(out) vin dec 20 1 1g
.control
run
rusage time totiter accept rejected
setplot noise1
wrdata buffer_noise.txt onoise_spectrum
.endc
.end
