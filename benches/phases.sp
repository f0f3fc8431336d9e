KHULP phases bench
* ============================================================================
* phases.sp  sequencer, level shifters and phase generator from pd release
* ============================================================================
.include cells/sequencer.spice
.model khulp_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/khulp_seq.vvp"] delay=200p

* supplies ramp up from zero and the run starts with uic, as the filter
* decks do: the power-down state holds nodes only by leakage
vdda   vdda   0  pwl(0 0 0.2u {vdd})
vddd   vddd   0  pwl(0 0 0.2u {vcore})

* clock and requests at vcore
vclk   clk_s  0  pulse(0 {vcore} 0.25u 1n 1n 249n 500n)
rclk   clk_s  clk  200
xwclk  clk    0  cparasitic c=5f
vpd    pd_s   0  pwl(0 {vcore} 5u {vcore} 5.001u 0)
rpd    pd_s   pd  1k
vrst   rst_s  0  pwl(0 0 1u 0 1.001u {vcore})
rrst   rst_s  rst_n  1k

* sequencer and level shifters
xseq   clk pd rst_n  bias_en int_rst gclk ready  vddd 0  sequencer
xlsck  gclk     gclk_h  gclk_hb  vddd vdda 0  lvlshift
xwck   gclk_h   0  cparasitic c=30f
xwckb  gclk_hb  0  cparasitic c=30f
xlsbi  bias_en  bias_h  bias_hb  vddd vdda 0  lvlshift
xlsrs  int_rst  rst_h   rst_hb   vddd vdda 0  lvlshift
xwbi   bias_h   0  cparasitic c=20f
xwrs   rst_h    0  cparasitic c=20f

* phase generator, own supply for its current
vpg    vdda_pg  0  pwl(0 0 0.2u {vdd})
xpg    gclk_h gclk_hb  p1 p1b p2 p2b p1e p1eb p2e p2eb  vdda_pg 0  phasegen

* ----------------------------------------------------------------------------
* Phase line loads, as in the macro
* ----------------------------------------------------------------------------
* seven tgates on each main line (cells/tgate: nmos 1/0.45 um, pmos 2.5/0.4
* um) and three nmos switches of 1/0.45 um on each early nmos line, one
* fingered device for each group, with the channel at mid-supply; the
* macro's estimated wire loads. The early pmos lines drive no switch: they
* stay inside the phase generator, where they time the main pmos lines.
vmid   mid    0  pwl(0 0 0.2u {vdd/2})
xl1    mid p1    mid 0     sg13_hv_nmos w=7u    l=0.45u ng=7
xl1b   mid p1b   mid vdda  sg13_hv_pmos w=17.5u l=0.4u  ng=7
xl2    mid p2    mid 0     sg13_hv_nmos w=7u    l=0.45u ng=7
xl2b   mid p2b   mid vdda  sg13_hv_pmos w=17.5u l=0.4u  ng=7
xl1e   mid p1e   mid 0     sg13_hv_nmos w=3u    l=0.45u ng=3
xl2e   mid p2e   mid 0     sg13_hv_nmos w=3u    l=0.45u ng=3
xw1    p1    0  cparasitic c=40f
xw1b   p1b   0  cparasitic c=40f
xw2    p2    0  cparasitic c=40f
xw2b   p2b   0  cparasitic c=40f
xw1e   p1e   0  cparasitic c=30f
xw2e   p2e   0  cparasitic c=30f

.save v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) v(p2e) v(p2eb) v(rst_h) v(gclk_h) v(vdda) i(vpg)

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
* A switch line is off below 20% of vdda (nmos gate) or above 80% (pmos
* gate), the widest signal range that a tgate passes; the non-overlap runs
* from the last line of one phase turning off to the first line of the
* other turning on. The early lead is taken on each polarity at 30, 50
* and 70% of vdda, which spans the switches' thresholds about vcm.
.control
tran 2n 40u 0 2n uic
rusage time totiter accept rejected
let vtop    = v(vdda)[length(v(vdda)) - 1]
let lo      = 0.2 * vtop
let hi      = 0.8 * vtop
let mid     = 0.5 * vtop
let gap     = 1
let lead_n  = 1
let lead_p  = 1
let skew    = 0

* gclk starts about 21 us after release; cycles 2 to 20 are checked
let cycle = 2
while cycle <= 20
  * phase 1 off, then phase 2 on
  meas tran a1 when v(p1)=$&lo    fall=$&cycle td=6u
  meas tran a2 when v(p1b)=$&hi   rise=$&cycle td=6u
  meas tran a3 when v(p1e)=$&lo   fall=$&cycle td=6u
  meas tran a4 when v(p1eb)=$&hi  rise=$&cycle td=6u
  meas tran b1 when v(p2)=$&lo    rise=$&cycle td=6u
  meas tran b2 when v(p2b)=$&hi   fall=$&cycle td=6u
  meas tran b3 when v(p2e)=$&lo   rise=$&cycle td=6u
  meas tran b4 when v(p2eb)=$&hi  fall=$&cycle td=6u
  let gap = min(gap, min(min(b1, b2), min(b3, b4)) - max(max(a1, a2), max(a3, a4)))
  * phase 2 off, then phase 1 on
  meas tran c1 when v(p2)=$&lo    fall=$&cycle td=6u
  meas tran c2 when v(p2b)=$&hi   rise=$&cycle td=6u
  meas tran c3 when v(p2e)=$&lo   fall=$&cycle td=6u
  meas tran c4 when v(p2eb)=$&hi  rise=$&cycle td=6u
  meas tran d1 when v(p1)=$&lo    rise=$&cycle td=6u
  meas tran d2 when v(p1b)=$&hi   fall=$&cycle td=6u
  meas tran d3 when v(p1e)=$&lo   rise=$&cycle td=6u
  meas tran d4 when v(p1eb)=$&hi  fall=$&cycle td=6u
  let gap = min(gap, min(min(d1, d2), min(d3, d4)) - max(max(c1, c2), max(c3, c4)))
  * early lead of both polarities at three levels
  foreach frac 0.3 0.5 0.7
    let lvl = $frac * vtop
    meas tran m1 when v(p1)=$&lvl   fall=$&cycle td=6u
    meas tran e1 when v(p1e)=$&lvl  fall=$&cycle td=6u
    meas tran m2 when v(p2)=$&lvl   fall=$&cycle td=6u
    meas tran e2 when v(p2e)=$&lvl  fall=$&cycle td=6u
    meas tran n1 when v(p1b)=$&lvl  rise=$&cycle td=6u
    meas tran f1 when v(p1eb)=$&lvl rise=$&cycle td=6u
    meas tran n2 when v(p2b)=$&lvl  rise=$&cycle td=6u
    meas tran f2 when v(p2eb)=$&lvl rise=$&cycle td=6u
    let lead_n = min(lead_n, min(m1 - e1, m2 - e2))
    let lead_p = min(lead_p, min(n1 - f1, n2 - f2))
  end
  * the two polarities of each line at mid-supply: the p1 lines as they
  * fall and the p2 lines as they rise (the two halves are one circuit)
  meas tran s1 when v(p1)=$&mid   fall=$&cycle td=6u
  meas tran s2 when v(p1b)=$&mid  rise=$&cycle td=6u
  meas tran s3 when v(p1e)=$&mid  fall=$&cycle td=6u
  meas tran s4 when v(p1eb)=$&mid rise=$&cycle td=6u
  meas tran s5 when v(p2)=$&mid   rise=$&cycle td=6u
  meas tran s6 when v(p2b)=$&mid  fall=$&cycle td=6u
  meas tran s7 when v(p2e)=$&mid  rise=$&cycle td=6u
  meas tran s8 when v(p2eb)=$&mid fall=$&cycle td=6u
  let skew = max(skew, max(max(abs(s1 - s2), abs(s3 - s4)), max(abs(s5 - s6), abs(s7 - s8))))
  let cycle = cycle + 1
end

meas tran first    when v(p2)=$&mid fall=1 td=5u
meas tran released when v(rst_h)=$&mid fall=1 td=5u
meas tran ipg      avg i(vpg) from=30u to=40u

let nonoverlap_ns  = gap * 1e9
let early_ns       = min(lead_n, lead_p) * 1e9
let early_n_ns     = lead_n * 1e9
let early_p_ns     = lead_p * 1e9
let skew_ns        = skew * 1e9
let gclk_start_us  = (first - 5u) * 1e6
let rst_release_us = (released - 5u) * 1e6
let phasegen_ua    = -ipg * 1e6
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_ns = $&early_ns"
echo "early_n_ns = $&early_n_ns"
echo "early_p_ns = $&early_p_ns"
echo "polarity_skew_ns = $&skew_ns"
echo "gclk_start_us = $&gclk_start_us"
echo "rst_release_us = $&rst_release_us"
echo "phasegen_idd_ua = $&phasegen_ua"
.endc
.end
