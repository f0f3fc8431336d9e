* ============================================================================
* vcm_z.sp  vcm output impedance and kick recovery
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, bias and reference
* ----------------------------------------------------------------------------
vdd   vdda 0 {vdd}
ven   en   0 {vdd}
venb  enb  0 0
ibias p5   0 10u
xref  vref en enb vdda 0 vcm_ref
xbv   vref vcm vcm p5 vdda 0 buffer

* ----------------------------------------------------------------------------
* vcm load
* ----------------------------------------------------------------------------
xdec  vcm  0 cap_cmim w=57.5u l=57.5u                $ 5 pF decoupling on vcm
xrb   vcm  br 0 rppd w=1u l=8u                       $ 2 kohm of switch resistance
xcb   br   0 cap_cmim w=44.5u l=44.5u                $ 3 pF of quiet branch capacitance
iz    0    vcm dc 0 ac 1                             $ test current for |Zout|

* ----------------------------------------------------------------------------
* Switched-capacitor kick load
* ----------------------------------------------------------------------------
* Two 0.4 pF branches swap between vcm and a source 0.8 V above it on
* opposite phases, which draws the 1.3 uA of the full filter at 2 MHz.
vsig  sigs 0 {vdd/2+0.8}
rsig  sigs sig 1k
vp1   p1   0 pulse({vdd} 0 245n 5n 5n 250n 500n)
vp1b  p1b  0 pulse(0 {vdd} 245n 5n 5n 250n 500n)
vp2   p2   0 pulse(0 {vdd} 250n 5n 5n 240n 500n)
vp2b  p2b  0 pulse({vdd} 0 250n 5n 5n 240n 500n)

xna1  vcm  p1  ta  0    sg13_hv_nmos w=2u l=0.45u
xpa1  vcm  p1b ta  vdda sg13_hv_pmos w=2u l=0.4u
xna2  sig  p2  ta  0    sg13_hv_nmos w=2u l=0.45u
xpa2  sig  p2b ta  vdda sg13_hv_pmos w=2u l=0.4u
xca   ta   0   cap_cmim w=16.25u l=16.25u            $ 0.4 pF branch

xnb1  vcm  p2  tb  0    sg13_hv_nmos w=2u l=0.45u
xpb1  vcm  p2b tb  vdda sg13_hv_pmos w=2u l=0.4u
xnb2  sig  p1  tb  0    sg13_hv_nmos w=2u l=0.45u
xpb2  sig  p1b tb  vdda sg13_hv_pmos w=2u l=0.4u
xcb2  tb   0   cap_cmim w=16.25u l=16.25u            $ 0.4 pF branch

.control
save v(vcm) i(vdd)
ac dec 40 10k 200k
rusage time totiter accept rejected
let zmag = mag(v(vcm))
let zmax = vecmax(zmag)
echo "zout_max_ohm = $&zmax"

tran 1n 11u
rusage time totiter accept rejected
let worst = 0
foreach tedge 10.0e-6 10.25e-6
  let t0 = $tedge
  let win = (time gt t0) * (time lt t0+240n)
  let late = (time gt t0+230n) * (time lt t0+240n)
  let vend = mean(v(vcm)*late)/mean(late)
  let bad = win * (abs(v(vcm)-vend) gt 1m)
  let trec = vecmax(time*bad) - t0
  if trec > worst
    let worst = trec
  end
end
let recover = worst*1e9
let vavg = mean(v(vcm))
let idd = -mean(i(vdd))*1e6
echo "recover_ns = $&recover"
echo "vcm_v = $&vavg"
echo "idd_ua = $&idd"
.endc
.end
