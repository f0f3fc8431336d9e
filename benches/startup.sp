* ============================================================================
* startup.sp  bias and vcm settling after power-down release
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and power-down control
* ----------------------------------------------------------------------------
vdd   vdda 0 {vdd}
vddb  vddb 0 {vdd}
vddr  vddr 0 {vdd}
vddm  vddm 0 {vdd}
ven   ens  0 pulse(0 {vdd} 2u 10n 10n 1 2)
venb  enbs 0 pulse({vdd} 0 2u 10n 10n 1 2)
ren   ens  en  1k
renb  enbs enb 1k

* ----------------------------------------------------------------------------
* Microcontroller reference, a pmos mirror from vdda
* ----------------------------------------------------------------------------
iref  refd 0 10u
xrd   refd refd vddm vddm sg13_hv_pmos w=10u l=2u
xro   irefm refd vddm vddm sg13_hv_pmos w=10u l=2u
vai   irefm iref 0

* ----------------------------------------------------------------------------
* Bias block and its loads
* ----------------------------------------------------------------------------
xbias iref en enb b1 b2 b3 b4 b5 vddb 0 bias
va1   p1 b1 0
va2   p2 b2 0
va3   p3 b3 0
va4   p4 b4 0
va5   p5 b5 0
xl1   p1 p1 vdda vdda sg13_hv_pmos w=10u l=1u ng=2   $ ota ibias diode
xl2   p2 p2 vdda vdda sg13_hv_pmos w=10u l=1u ng=2
xl3   p3 p3 vdda vdda sg13_hv_pmos w=10u l=1u ng=2

* ----------------------------------------------------------------------------
* Mid-supply reference, vcm buffer and output buffer
* ----------------------------------------------------------------------------
xref  vref en enb vddr 0 vcm_ref
xbv   vref vcm vcm p5 vdda 0 buffer
xdec  vcm 0 cap_cmim w=57.5u l=57.5u                 $ 5 pF decoupling on vcm
ivcm  vcm 0 1.3u                                     $ DC draw of the branches
xbo   vcm vout vout p4 vdda 0 buffer
xrs   vout hold 0 rppd w=1u l=90u                    $ 24 kohm ADC switch
xch   hold 0 cap_cmim w=36.35u l=36.35u              $ 2 pF sample capacitor

.control
save v(vcm) v(iref) i(va1) i(va2) i(va3) i(va4) i(va5) i(vddb) i(vddr) i(vdd) i(vai)
tran 5n 40u
rusage time totiter accept rejected
let trel = 2u
let worst = 0
foreach sig i(va1) i(va2) i(va3) i(va4) i(va5) v(vcm)
  let x = $sig
  let xf = x[length(x)-1]
  let bad = abs(x - xf) gt 0.01*abs(xf)
  let tlast = vecmax(time*bad) - trel
  if tlast > worst
    let worst = tlast
  end
end
let settle = worst*1e6
let vmin = vecmin(v(iref))
let vmax = vecmax(v(iref))
let von = v(iref)[length(time)-1]
echo "settle_us = $&settle"
echo "iref_min_v = $&vmin"
echo "iref_max_v = $&vmax"
echo "iref_on_v = $&von"

* power-down currents just before release, nA
let pdwin = (time gt 1.8u) * (time lt 1.95u)
let pdb = abs(mean(i(vddb)*pdwin)/mean(pdwin))*1e9
let pdr = abs(mean(i(vddr)*pdwin)/mean(pdwin))*1e9
let pdu = abs(mean(i(vdd)*pdwin)/mean(pdwin))*1e9
let pdi = abs(mean(i(va5)*pdwin)/mean(pdwin))*1e9
let pdm = abs(mean(i(vai)*pdwin)/mean(pdwin))*1e9
echo "pd_bias_na = $&pdb"
echo "pd_ref_na = $&pdr"
echo "pd_buffers_na = $&pdu"
echo "pd_ib5_na = $&pdi"
echo "pd_iref_na = $&pdm"
.endc
.end
