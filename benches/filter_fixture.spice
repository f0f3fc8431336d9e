* ============================================================================
* filter_fixture.spice  supplies, clock, reference and ADC around khulp
* ============================================================================
* The supplies ramp up from zero and the decks run with uic: the power-down
* state has nodes held only by leakage, where the operating point fails.
* Expects .param t_pd (power-down release), t_down (power-down entry),
* clocks (number of clock pulses), the sensor source between sens and 0,
* and the model khulp_seq_cosim. Macro current is i(vsupa), i(vsupd)
* and i(viref), since the reference mirror has a supply of its own.
*
* The clock rises at 0.1 us + k 0.5 us. p1 then spans about 30 to 260 ns
* after each rising edge and p2 about 280 to 510 ns. The ADC converts once
* for every second rising edge (1.1 us + m 1 us) in the macro's sampling
* window: reset to mid-supply from 0 to 25 ns, track from 50 ns to 490 ns,
* with the bottom plate opened 5 ns before the track switch. Its kick lands
* while integrator 3 integrates, ahead of every branch that samples v3.
* vout is read at the hold 2 ns before the bottom plate opens, the held
* value 200 ns after it.

* ----------------------------------------------------------------------------
* Supplies and logic inputs
* ----------------------------------------------------------------------------
vsupa   vdda 0 pwl(0 0 0.2u {vdd})
vsupd   vddd 0 pwl(0 0 0.2u {vcore})
vclk    clks 0 pulse(0 {vcore} 0.1u 2n 2n 248n 500n {clocks})
rclk    clks clk 100
vpd     pds  0 pwl(0 {vcore} {t_pd} {vcore} {t_pd+2n} 0 {t_down} 0 {t_down+2n} {vcore})
rpd     pds  pd 100
rrstn   vddd rst_n 1k

* ----------------------------------------------------------------------------
* Microcontroller reference, kit pmos mirror on its own supply
* ----------------------------------------------------------------------------
vmcu    vmcu 0 pwl(0 0 0.2u {vdd})
imcu    mcug 0 pwl(0 0 0.2u 0 0.4u 10u)
xmcud   mcug mcug vmcu vmcu sg13_hv_pmos w=4u l=2u
xmcuo   mcuo mcug vmcu vmcu sg13_hv_pmos w=4u l=2u
xmcuc   mcug vmcu cap_cmim w=25u l=25u                   $ 1 pF on the mirror gate
viref   mcuo iref 0

* ----------------------------------------------------------------------------
* Sensor through 1 kohm
* ----------------------------------------------------------------------------
rsens   sens vin 1k

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
xdut    vdda vddd 0 vin vout iref clk pd rst_n ready khulp

* ----------------------------------------------------------------------------
* Bench ADC, bottom-plate sampled 2 pF
* ----------------------------------------------------------------------------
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
xtrkn   vout trk  adca 0    sg13_hv_nmos w=4u l=0.45u   $ about 5 kohm at mid-supply, 0.01% of 2 pF well inside the track
xtrkp   vout trkb adca vdda sg13_hv_pmos w=12u l=0.45u
xcs     adca adcb cap_cmim w=36.35u l=36.35u             $ 2 pF
xbotsw  adcb bot  0    0    sg13_hv_nmos w=4u l=0.45u
xrstsw  adca rstadc mid 0   sg13_hv_nmos w=2u l=0.45u
.param adc_hold       = 1.583u
.param adc_first_hold = 1.79u

* ----------------------------------------------------------------------------
* Timing for the decks' control sections
* ----------------------------------------------------------------------------
.csparam adc_first_hold_s = 'adc_first_hold'
.csparam adc_hold_s       = 'adc_hold'
.csparam pd_release_s     = 't_pd'
