KHULP phases bench
* ============================================================================
* phases.sp  sequencer, level shifters and phase generator from pd release
* ============================================================================
.include cells/sequencer.spice
.model khulp_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/khulp_seq.vvp"] delay=200p

* supplies
vdda   vdda   0  {vdd}
vddd   vddd   0  {vcore}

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
xlsbi  bias_en  bias_h  bias_hb  vddd vdda 0  lvlshift
xlsrs  int_rst  rst_h   rst_hb   vddd vdda 0  lvlshift
xwbi   bias_h   0  cparasitic c=20f
xwrs   rst_h    0  cparasitic c=20f

* phase generator, own supply for its current
vpg    vdda_pg  0  {vdd}
xpg    gclk_h  p1 p1b p2 p2b p1e p1eb p2e p2eb  vdda_pg 0  phasegen

* ----------------------------------------------------------------------------
* Phase line loads
* ----------------------------------------------------------------------------
* twelve tgates on each main line, three on each early line, one fingered
* device for each group
vmid   mid    0  {vdd/2}
xl1    mid p1    mid 0     sg13_hv_nmos w=12u l=0.45u ng=12
xl1b   mid p1b   mid vdda  sg13_hv_pmos w=36u l=0.45u ng=12
xl2    mid p2    mid 0     sg13_hv_nmos w=12u l=0.45u ng=12
xl2b   mid p2b   mid vdda  sg13_hv_pmos w=36u l=0.45u ng=12
xl1e   mid p1e   mid 0     sg13_hv_nmos w=3u  l=0.45u ng=3
xl1eb  mid p1eb  mid vdda  sg13_hv_pmos w=9u  l=0.45u ng=3
xl2e   mid p2e   mid 0     sg13_hv_nmos w=3u  l=0.45u ng=3
xl2eb  mid p2eb  mid vdda  sg13_hv_pmos w=9u  l=0.45u ng=3

* 300 um lines across the capacitor array
xw1    p1    0  cparasitic c=20f
xw1b   p1b   0  cparasitic c=20f
xw2    p2    0  cparasitic c=20f
xw2b   p2b   0  cparasitic c=20f
xw1e   p1e   0  cparasitic c=10f
xw1eb  p1eb  0  cparasitic c=10f
xw2e   p2e   0  cparasitic c=10f
xw2eb  p2eb  0  cparasitic c=10f

.save v(p1) v(p2) v(p1e) v(p2e) v(rst_h) v(gclk_h) v(vdda) i(vpg)

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
.control
tran 2n 40u
rusage time totiter accept rejected
let half    = v(vdda)[0] / 2
let gap     = 1
let lead    = 1

* gclk starts about 21 us after release; cycles 2 to 20 are checked
let cycle = 2
while cycle <= 20
  meas tran p1r when v(p1)=$&half  rise=$&cycle td=6u
  meas tran p1f when v(p1)=$&half  fall=$&cycle td=6u
  meas tran p2r when v(p2)=$&half  rise=$&cycle td=6u
  meas tran p2f when v(p2)=$&half  fall=$&cycle td=6u
  meas tran e1f when v(p1e)=$&half fall=$&cycle td=6u
  meas tran e2f when v(p2e)=$&half fall=$&cycle td=6u
  let gap  = min(gap,  min(p1r - p2f, p2r - p1f))
  let lead = min(lead, min(p1f - e1f, p2f - e2f))
  let cycle = cycle + 1
end

meas tran first    when v(p2)=$&half fall=1 td=5u
meas tran released when v(rst_h)=$&half fall=1 td=5u
meas tran ipg      avg i(vpg) from=30u to=40u

let nonoverlap_ns  = gap * 1e9
let early_ns       = lead * 1e9
let gclk_start_us  = (first - 5u) * 1e6
let rst_release_us = (released - 5u) * 1e6
let phasegen_ua    = -ipg * 1e6
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_ns = $&early_ns"
echo "gclk_start_us = $&gclk_start_us"
echo "rst_release_us = $&rst_release_us"
echo "phasegen_idd_ua = $&phasegen_ua"
.endc
.end
