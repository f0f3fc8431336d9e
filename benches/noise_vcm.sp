* ============================================================================
* noise_vcm.sp  analog ground noise, divider, filter and buffer
* ============================================================================
* Filled in by khulp.noise_bench: @header@ and @cells@ become the corner's
* header and netlist.
.include @header@
.include @cells@
vsup   vdda 0 {vdd} ac 1
ven    en   0 {vdd}
venb   enb  0 0
ibias  ib   0 10u
xref   vref en enb vdda 0 vcm_ref
xbuf   vref vcm vcm ib vdda 0 buffer
xdec   vcm 0 cap_cmim w=57.5u l=57.5u
.noise v(vcm) vsup dec 20 1 1g
.control
run
rusage time totiter accept rejected
setplot noise1
wrdata vcm_noise.txt onoise_spectrum
.endc
.end
