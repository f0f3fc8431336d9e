ota_loop
* ============================================================================
* ota_loop.sp  OTA loop gain, integrating and reset configurations
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdda   vdda   0       {vdd}
von    on     0       {vdd}
voff   onb    0       0
vmid   vmid   0       {vdd/2}

* 10 uA reference with one mirror output for each OTA
iref   vdda   nref    10u
xnref  nref   nref    0       0      sg13_hv_nmos w=4u l=2u
xnb1   ibias1 nref    0       0      sg13_hv_nmos w=4u l=2u
xnb2   ibias2 nref    0       0      sg13_hv_nmos w=4u l=2u
xnb3   ibias3 nref    0       0      sg13_hv_nmos w=4u l=2u
xnb4   ibias4 nref    0       0      sg13_hv_nmos w=4u l=2u

* ----------------------------------------------------------------------------
* Integrating configuration at mid-supply
* ----------------------------------------------------------------------------
* CI is one 32-unit plate, the load 6 units, the right plates 3 units behind
* their switch. The inductor closes the loop at DC only, and vset places the
* output at vcm + vset.
* An ideal divider of 0.86, the lowest feedback factor of the integrators,
* drives the virtual ground through rdc, so the 1 Hz loop gain is that of
* the OTA in its own feedback factor and no leakage path sets it. Its corner
* lies near 5 kHz, far below the unity-gain frequency, so the phase margin
* is unchanged.
rcm1   vmid   vcm1    1k
x1     vcm1   inn1    o1      ibias1 vdda   0      ota
vi1    out1   o1      dc 0 ac 0
ii1    0      out1    dc 0 ac 0
xci1   out1   inn1    cap_cmim w=65.03u  l=65.03u
xcl1   out1   0       cap_cmim w=28.15u  l=28.15u
xsw1   inn1   rp1     on      onb    vdda   0      tgate
xcs1a  rp1    vcm1    cap_cmim w=11.495u l=11.495u
xcs1b  rp1    vcm1    cap_cmim w=11.495u l=11.495u
xcs1c  rp1    vcm1    cap_cmim w=11.495u l=11.495u
lfb1   out1   nd1     1e12
vset1  nd1    inn1    0
vref1  nr1    vmid    0
edc1   ndc1   vmid    out1    nr1    0.86
rdc1   ndc1   inn1    5meg

* ----------------------------------------------------------------------------
* Reset configuration
* ----------------------------------------------------------------------------
rcm2   vmid   vcm2    1k
x2     vcm2   inn2    o2      ibias2 vdda   0      ota
vi2    out2   o2      dc 0 ac 0
ii2    0      out2    dc 0 ac 0
xci2   out2   inn2    cap_cmim w=65.03u  l=65.03u
xcl2   out2   0       cap_cmim w=28.15u  l=28.15u
xrs2   out2   inn2    on      onb    vdda   0      tgate

* ----------------------------------------------------------------------------
* Integrating configuration at vcm - 1.05 V and vcm + 1.05 V output
* ----------------------------------------------------------------------------
rcm3   vmid   vcm3    1k
x3     vcm3   inn3    o3      ibias3 vdda   0      ota
vi3    out3   o3      dc 0 ac 0
ii3    0      out3    dc 0 ac 0
xci3   out3   inn3    cap_cmim w=65.03u  l=65.03u
xcl3   out3   0       cap_cmim w=28.15u  l=28.15u
xsw3   inn3   rp3     on      onb    vdda   0      tgate
xcs3a  rp3    vcm3    cap_cmim w=11.495u l=11.495u
xcs3b  rp3    vcm3    cap_cmim w=11.495u l=11.495u
xcs3c  rp3    vcm3    cap_cmim w=11.495u l=11.495u
lfb3   out3   nd3     1e12
vset3  nd3    inn3    -1.05
vref3  nr3    vmid    -1.05
edc3   ndc3   vmid    out3    nr3    0.86
rdc3   ndc3   inn3    5meg

rcm4   vmid   vcm4    1k
x4     vcm4   inn4    o4      ibias4 vdda   0      ota
vi4    out4   o4      dc 0 ac 0
ii4    0      out4    dc 0 ac 0
xci4   out4   inn4    cap_cmim w=65.03u  l=65.03u
xcl4   out4   0       cap_cmim w=28.15u  l=28.15u
xsw4   inn4   rp4     on      onb    vdda   0      tgate
xcs4a  rp4    vcm4    cap_cmim w=11.495u l=11.495u
xcs4b  rp4    vcm4    cap_cmim w=11.495u l=11.495u
xcs4c  rp4    vcm4    cap_cmim w=11.495u l=11.495u
lfb4   out4   nd4     1e12
vset4  nd4    inn4    1.05
vref4  nr4    vmid    1.05
edc4   ndc4   vmid    out4    nr4    0.86
rdc4   ndc4   inn4    5meg

* ----------------------------------------------------------------------------
* Loop gain by Tian's method
* ----------------------------------------------------------------------------
* The first run drives the voltage probes (A = i(vi), C = v(out)), the second
* the current probes (D = i(vi), B = v(out)), and
* T = -1/(1 - 1/(2(AB - CD) + C + D)). The phase margin is 180 deg plus the
* continuous phase of T at its unity-gain frequency.
.control
save out1 out2 out3 out4 vi1#branch vi2#branch vi3#branch vi4#branch
alter vi1 acmag=1
alter vi2 acmag=1
alter vi3 acmag=1
alter vi4 acmag=1
ac dec 20 1 1g
rusage time totiter accept rejected

alter vi1 acmag=0
alter vi2 acmag=0
alter vi3 acmag=0
alter vi4 acmag=0
alter ii1 acmag=1
alter ii2 acmag=1
alter ii3 acmag=1
alter ii4 acmag=1
ac dec 20 1 1g
rusage time totiter accept rejected

let loop1 = -1/(1-1/(2*(ac1.i(vi1)*ac2.v(out1)-ac1.v(out1)*ac2.i(vi1))+ac1.v(out1)+ac2.i(vi1)))
let loop2 = -1/(1-1/(2*(ac1.i(vi2)*ac2.v(out2)-ac1.v(out2)*ac2.i(vi2))+ac1.v(out2)+ac2.i(vi2)))
let loop3 = -1/(1-1/(2*(ac1.i(vi3)*ac2.v(out3)-ac1.v(out3)*ac2.i(vi3))+ac1.v(out3)+ac2.i(vi3)))
let loop4 = -1/(1-1/(2*(ac1.i(vi4)*ac2.v(out4)-ac1.v(out4)*ac2.i(vi4))+ac1.v(out4)+ac2.i(vi4)))
let mag1   = db(loop1)
let mag2   = db(loop2)
let phase1 = 180 + 180/pi*cph(loop1)
let phase2 = 180 + 180/pi*cph(loop2)
meas ac ugf1 when mag1=0
meas ac ugf2 when mag2=0
meas ac pm1  find phase1 when mag1=0
meas ac pm2  find phase2 when mag2=0

let pm_deg        = min(pm1, pm2)
let ugf_mhz       = ugf1/1e6
let ugf_reset_mhz = ugf2/1e6
let gain_mid      = db(loop1[0])
let gain_low      = db(loop3[0])
let gain_high     = db(loop4[0])
let gain_db       = min(gain_mid, min(gain_low, gain_high))
echo "pm_deg = $&pm_deg"
echo "pm_integrate_deg = $&pm1"
echo "pm_reset_deg = $&pm2"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
echo "gain_db = $&gain_db"
echo "gain_mid_db = $&gain_mid"
echo "gain_low_db = $&gain_low"
echo "gain_high_db = $&gain_high"
.endc

.end
