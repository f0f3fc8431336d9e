* ============================================================================
* buffer_thd.sp  follower THD from its DC transfer curve
* ============================================================================

* ----------------------------------------------------------------------------
* Follower under test
* ----------------------------------------------------------------------------
vdd   vdda 0 {vdd}
ibias p4   0 10u
vin   ins  0 1.7
rin   ins  in 1k
xbo   in out out p4 vdda 0 buffer
xrs   out hold 0 rppd w=1u l=90u                     $ 24 kohm ADC switch
xch   hold 0 cap_cmim w=36.35u l=36.35u              $ 2 pF sample capacitor

.control
* The curve must be solved well below 1 mV steps, so the tolerances are
* tightened for this sweep only.
option reltol=1e-6 vntol=1e-9 abstol=1e-14
save v(out)
dc vin 0.7 2.7 1m
rusage time totiter accept rejected
let y = v(out)
let h = 1m
let npt = 256
let xs = vector(npt)
let ys = vector(npt)

* sample one period of a 2 Vpp sine about 1.7 V, half a step off the peaks
let k = 0
while k < npt
  let x = 1.7 + sin(2*pi*(k+0.5)/npt)
  let pos = (x - 0.7)/h
  let i0 = floor(pos)
  let fr = pos - i0
  let ys[k] = y[i0] + fr*(y[i0+1] - y[i0])
  let k = k + 1
end

* harmonics by a direct DFT
let kv = vector(npt)
let ph = 2*pi*(kv+0.5)/npt
let a1 = 2*mean(ys*sin(ph))
let b1 = 2*mean(ys*cos(ph))
let p1 = a1*a1 + b1*b1
let ph2 = 0
let n = 2
while n <= 10
  let an = 2*mean(ys*sin(n*ph))
  let bn = 2*mean(ys*cos(n*ph))
  let ph2 = ph2 + an*an + bn*bn
  let n = n + 1
end
let thd = 10*log10(ph2/p1)
let gain = 20*log10(sqrt(p1))
let offs = (mean(ys) - 1.7)*1000
echo "thd_dbc = $&thd"
echo "fund_gain_db = $&gain"
echo "offset_mv = $&offs"
.endc
.end
