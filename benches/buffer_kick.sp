* ============================================================================
* buffer_kick.sp  output buffer recovery from the ADC kick, 10 kHz tone
* ============================================================================

* ----------------------------------------------------------------------------
* Follower under test
* ----------------------------------------------------------------------------
vdd     vdda 0 {vdd}
ibias   p4   0 10u
* The input moves like v3: a 10 kHz sine stepped once per clock period,
* ramped over the first 200 ns of p1 and held through p2.
.param tclk = 0.5u
.param tp1  = 0.13u
bsig    ins  0 v = {vdd/2} + sin(2*pi*10k*tclk*floor((time-tp1)/tclk))
+              + (sin(2*pi*10k*tclk*(floor((time-tp1)/tclk)+1)) - sin(2*pi*10k*tclk*floor((time-tp1)/tclk)))
+              * min(((time-tp1)/tclk - floor((time-tp1)/tclk))/0.4, 1)
rsig    ins  in 1k
xbo     in out out p4 vdda 0 buffer
xwire   out 0 cparasitic c=50f                           $ route to the ADC

* ----------------------------------------------------------------------------
* Bench ADC, the macro's sampling window
* ----------------------------------------------------------------------------
* As in the filter fixture: reset from 0 to 25 ns, track from 50 to 490 ns
* after every second clock edge (1.1 us + m 1 us), bottom plate opened 5 ns
* before the track switch.
vtrk    trks  0 pulse(0 {vdd} 1.149u 2n 2n 438n 1u)
vtrkb   trkbs 0 pulse({vdd} 0 1.149u 2n 2n 438n 1u)
vbot    bots  0 pulse(0 {vdd} 1.099u 2n 2n 483n 1u)
vrst    rsts  0 pulse(0 {vdd} 1.099u 2n 2n 23n 1u)
rtrk    trks  trk  100
rtrkb   trkbs trkb 100
rbot    bots  bot  100
rrst    rsts  rstadc 100
vmid    mids  0 {vdd/2}
rmid    mids  mid 100
xtrkn   out  trk  adca 0    sg13_hv_nmos w=4u l=0.45u
xtrkp   out  trkb adca vdda sg13_hv_pmos w=12u l=0.45u
xcs     adca adcb cap_cmim w=36.35u l=36.35u             $ 2 pF
xbotsw  adcb bot  0    0    sg13_hv_nmos w=4u l=0.45u
xrstsw  adca rstadc mid 0   sg13_hv_nmos w=2u l=0.45u
* both plates held for the first 0.5 us, so that the operating point has
* no floating node (the first conversion starts at 1.1 us)
vini    inis  0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rini    inis  ini 100
xinia   adca ini mid 0      sg13_hv_nmos w=2u l=0.45u
xinib   adcb ini 0   0      sg13_hv_nmos w=2u l=0.45u
.csparam adc_hold_s       = 1.583u
.csparam adc_first_hold_s = 1.79u

.control
save v(adca) v(adcb) v(out) v(in)
tran 50n 224u 0 100n
rusage time totiter accept rejected
let adc_hold_us       = adc_hold_s * 1e6
let adc_first_hold_us = adc_first_hold_s * 1e6
echo "adc_hold_us = $&adc_hold_us"
echo "adc_first_hold_us = $&adc_first_hold_us"
wrdata held.txt v(adca)-v(adcb)
wrdata follower.txt v(out) v(in) v(adca)
.endc
.end
