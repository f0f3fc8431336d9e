* ============================================================================
* noise_ota.sp  integrator OTA noise, charge-transfer configuration
* ============================================================================
* Filled in by khulp.noise_bench: @header@ and @cells@ become the corner's
* header and netlist.
.include @header@
.include @cells@
vsup   vdda 0 {vdd}
vcm    cm   0 {vdd/2} ac 1
ibias  ib   0 10u
xota   cm inn out ib vdda 0 ota
xci    inn out cap_cmim w=11.495u l=11.495u m=32
xcs    inn 0   cap_cmim w=11.495u l=11.495u m=3
xload  out 0   cap_cmim w=11.495u l=11.495u m=6
* DC path only: 1 Gohm puts the loop's DC pole below 25 Hz
rdc    out inn 1g
.noise v(out) vcm dec 20 1 1g
.control
run
rusage time totiter accept rejected
setplot noise1
wrdata ota_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
