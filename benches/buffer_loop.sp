* ============================================================================
* buffer_loop.sp  follower loop gain, ADC and vcm loads
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd   vdda 0 {vdd}

* The loop is broken at DC only: 1 GH from out to inn closes it for the
* operating point, 1 F injects the test signal at inn for the AC run.
.subckt follower in out inn vdda
ib    ibias 0  10u
xb    in inn out ibias vdda 0 buffer
lb    out inn  1g
cb    inn inj  1
vinj  inj 0    dc 0 ac 1
.ends follower

* ----------------------------------------------------------------------------
* ADC load, tracking phase
* ----------------------------------------------------------------------------
.subckt adcload out vdda
xwire out  0         cparasitic c=200f                 $ route to the ADC pin
xsn   out  vdda hold 0    sg13_hv_nmos w=2u  l=0.45u   $ transmission gate, about 10 kohm at mid-supply
xsp   out  0    hold vdda sg13_hv_pmos w=2u  l=0.45u
xrs   hold sw   0    rppd w=1u l=50u                   $ 13 kohm completes the 24 kohm worst case
xch   sw   0         cap_cmim w=36.35u l=36.35u        $ 2 pF sample capacitor
.ends adcload

* ----------------------------------------------------------------------------
* vcm load
* ----------------------------------------------------------------------------
.subckt vcmload out
xdec  out  0         cap_cmim w=57.5u l=57.5u          $ 5 pF decoupling on vcm
xrb   out  br   0    rppd w=1u l=8u                    $ 2 kohm of switch resistance
xcb   br   0         cap_cmim w=44.5u l=44.5u          $ 3 pF of branch capacitance
ibr   out  0    1.3u                                   $ DC draw of the branches
.ends vcmload

* ----------------------------------------------------------------------------
* Six loops
* ----------------------------------------------------------------------------
vlo   inlo  0 0.4
vmid  inmid 0 {vdd/2}
vhi   inhi  0 2.6

xfal  inlo  oal  nal  vdda follower
xfam  inmid oam  nam  vdda follower
xfah  inhi  oah  nah  vdda follower
xlal  oal   vdda adcload
xlam  oam   vdda adcload
xlah  oah   vdda adcload

xfvl  inlo  ovl  nvl  vdda follower
xfvm  inmid ovm  nvm  vdda follower
xfvh  inhi  ovh  nvh  vdda follower
xlvl  ovl   vcmload
xlvm  ovm   vcmload
xlvh  ovh   vcmload

.control
save all
ac dec 40 10 1g
rusage time totiter accept rejected
let pmmin = 360
let gmin = 1000
let gmarg = 1000
foreach loop al am ah vl vm vh
  let lg = -v(o$loop)/v(n$loop)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  meas ac ugf when lgdb=0
  meas ac phu find lgph at=ugf
  let pm = 180 + phu
  let g0 = lgdb[0]
  let beyond = lgph lt -180
  let gbeyond = vecmax(lgdb*beyond - 400*(1 - beyond))
  let gm = -gbeyond
  echo "loop $loop ugf $&ugf pm $&pm g0 $&g0 gm $&gm"
  if gm < gmarg
    let gmarg = gm
  end
  if pm < pmmin
    let pmmin = pm
  end
  if g0 < gmin
    let gmin = g0
  end
end
echo "pm_deg = $&pmmin"
echo "gain_db = $&gmin"
echo "gm_db = $&gmarg"
.endc
.end
