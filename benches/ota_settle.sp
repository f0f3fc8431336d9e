* ============================================================================
* ota_settle.sp  integrator OTA settling in one integrating phase
* ============================================================================

* ----------------------------------------------------------------------------
* Timing and levels
* ----------------------------------------------------------------------------
* The branch switch closes at tclose (middle of its rising edge), which
* stands for 30 ns after the clock edge, and p1 ends tphase later. Each
* integrator takes an output step of about 100 mV centred on its level,
* upward at mid-supply and outward at the edges of the swing.
* A 32-unit preset capacitor, charged during rst and dumped from 0.6 to
* 2.5 us, sets the starting level by ratio at every corner. The right plates
* are precharged step*ci/cs (1.07 V) away from vcm.
.param tclose = 4u
.param tphase = 230n
.param ci     = 6.4p
.param cs     = 0.6p
.param step   = 0.1
.csparam tclose = {tclose}
.csparam tphase = {tphase}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdda   vdda    0       {vdd}
vcm    vcm     0       {vdd/2}

* 10 uA reference with one mirror output for each OTA
iref   vdda    nref    10u
xnref  nref    nref    0       0      sg13_hv_nmos w=4u l=2u
xnbm   ibmid   nref    0       0      sg13_hv_nmos w=4u l=2u
xnbl   iblow   nref    0       0      sg13_hv_nmos w=4u l=2u
xnbh   ibhigh  nref    0       0      sg13_hv_nmos w=4u l=2u

* ----------------------------------------------------------------------------
* Switch drive
* ----------------------------------------------------------------------------
* rst holds every output at its virtual ground until 0.5 us, and pre then
* dumps the preset capacitor onto it. p2 precharges the right plates and
* opens 12 ns before p1 closes them onto the virtual ground.
vrst   rsts    0       pulse({vdd} 0 0.499u 2n 2n 10u 20u)
vrstb  rstbs   0       pulse(0 {vdd} 0.499u 2n 2n 10u 20u)
vpre   pres    0       pulse(0 {vdd} 0.599u 2n 2n 1.9u 20u)
vpreb  prebs   0       pulse({vdd} 0 0.599u 2n 2n 1.9u 20u)
vp2    p2s     0       pulse({vdd} 0 {tclose-13n} 2n 2n 10u 20u)
vp2b   p2bs    0       pulse(0 {vdd} {tclose-13n} 2n 2n 10u 20u)
vp1    p1s     0       pulse(0 {vdd} {tclose-1n} 2n 2n 10u 20u)
vp1b   p1bs    0       pulse({vdd} 0 {tclose-1n} 2n 2n 10u 20u)
rrst   rsts    rst     100
rrstb  rstbs   rstb    100
rpre   pres    pre     100
rpreb  prebs   preb    100
rp2    p2s     p2      100
rp2b   p2bs    p2b     100
rp1    p1s     p1      100
rp1b   p1bs    p1b     100

* ----------------------------------------------------------------------------
* Integrator at mid-supply
* ----------------------------------------------------------------------------
* OTA and capacitors
xm     vcm     innm    outmid  ibmid  vdda   0      ota
xcim   outmid  innm    cap_cmim w=65.03u  l=65.03u     $ 32 units
xclm   outmid  0       cap_cmim w=28.15u  l=28.15u     $ 6 units, next stage and buffer

* Switches
xrsm   outmid  innm    rst     rstb   vdda   0      tgate
xswm   innm    rpm     p1      p1b    vdda   0      tgate
xpcm   rpm     prem    p2      p2b    vdda   0      tgate

* Branch and wiring
xcsma  rpm     vcm     cap_cmim w=11.495u l=11.495u
xcsmb  rpm     vcm     cap_cmim w=11.495u l=11.495u
xcsmc  rpm     vcm     cap_cmim w=11.495u l=11.495u
xwvgm  innm    0       cparasitic c=15f
xwrm   rpm     0       cparasitic c=20f
vprem  prem    0       {vdd/2-step*ci/cs}

* Preset
xppm   ppm     vcm     cap_cmim w=65.03u  l=65.03u
xpprm  ppm     vppm    rst     rstb   vdda   0      tgate
xppdm  innm    ppm     pre     preb   vdda   0      tgate
vppm   vppm    0       {vdd/2+0.5*step}

* ----------------------------------------------------------------------------
* Integrator at vcm - 1.0 V
* ----------------------------------------------------------------------------
* OTA and capacitors
xl     vcm     innl    outlow  iblow  vdda   0      ota
xcil   outlow  innl    cap_cmim w=65.03u  l=65.03u
xcll   outlow  0       cap_cmim w=28.15u  l=28.15u

* Switches
xrsl   outlow  innl    rst     rstb   vdda   0      tgate
xswl   innl    rpl     p1      p1b    vdda   0      tgate
xpcl   rpl     prel    p2      p2b    vdda   0      tgate

* Branch and wiring
xcsla  rpl     vcm     cap_cmim w=11.495u l=11.495u
xcslb  rpl     vcm     cap_cmim w=11.495u l=11.495u
xcslc  rpl     vcm     cap_cmim w=11.495u l=11.495u
xwvgl  innl    0       cparasitic c=15f
xwrl   rpl     0       cparasitic c=20f
vprel  prel    0       {vdd/2+step*ci/cs}

* Preset
xppl   ppl     vcm     cap_cmim w=65.03u  l=65.03u
xpprl  ppl     vppl    rst     rstb   vdda   0      tgate
xppdl  innl    ppl     pre     preb   vdda   0      tgate
vppl   vppl    0       {vdd/2+(1-0.5*step)}

* ----------------------------------------------------------------------------
* Integrator at vcm + 1.0 V
* ----------------------------------------------------------------------------
* OTA and capacitors
xh     vcm     innh    outhigh ibhigh vdda   0      ota
xcih   outhigh innh    cap_cmim w=65.03u  l=65.03u
xclh   outhigh 0       cap_cmim w=28.15u  l=28.15u

* Switches
xrsh   outhigh innh    rst     rstb   vdda   0      tgate
xswh   innh    rph     p1      p1b    vdda   0      tgate
xpch   rph     preh    p2      p2b    vdda   0      tgate

* Branch and wiring
xcsha  rph     vcm     cap_cmim w=11.495u l=11.495u
xcshb  rph     vcm     cap_cmim w=11.495u l=11.495u
xcshc  rph     vcm     cap_cmim w=11.495u l=11.495u
xwvgh  innh    0       cparasitic c=15f
xwrh   rph     0       cparasitic c=20f
vpreh  preh    0       {vdd/2-step*ci/cs}

* Preset
xpph   pph     vcm     cap_cmim w=65.03u  l=65.03u
xpprh  pph     vpph    rst     rstb   vdda   0      tgate
xppdh  innh    pph     pre     preb   vdda   0      tgate
vpph   vpph    0       {vdd/2-(1-0.5*step)}

* ----------------------------------------------------------------------------
* Settling time
* ----------------------------------------------------------------------------
* The band is 0.01% of the 2 V full-scale output (0.2 mV) around the final
* value, the output at tclose + tphase, where the run ends. The settling
* time is the last time point inside p1 that lies outside the band, less
* tclose, so it is resolved to the 0.2 ns maximum step.
* The sign-off reltol of 3e-4 allows about 0.5 mV on a 1.7 V node, so the
* tolerances are tightened here to resolve the output to about 20 uV.
.control
save v(outmid) v(outlow) v(outhigh) v(vcm)
option reltol=1e-5 trtol=1 vntol=1e-7
let tend = tclose + tphase
tran 0.1n $&tend 0 0.2n
rusage time totiter accept rejected

* Figures of each level
* ngspice reads $level_ns as one variable, so the units come from variables.
set ns = _ns
set mv = _mv
set volt = _v
let last = length(time) - 1
let inside = (time ge tclose) * (time le tend)
let before = (time gt tclose-10n) * (time lt tclose-1n)
let worst = 0
foreach level mid low high
  let vout = v(out$level)
  let vend = vout[last]
  let vstart = mean(vout*before)/mean(before)
  let outside = inside * (abs(vout - vend) gt 0.2m)
  let settle = (vecmax(time*outside) - tclose)*1e9
  let swing = (vend - vstart)*1e3
  let offset = vend - v(vcm)[0]
  echo "settle_$level$ns = $&settle"
  echo "step_$level$mv = $&swing"
  echo "level_$level$volt = $&offset"
  if settle > worst
    let worst = settle
  end
end
echo "settle_ns = $&worst"
.endc

.end
