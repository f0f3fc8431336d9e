* cap_array_matrix.sp  plate ratios and top-plate strays of the array
* ============================================================================
* Each bottom plate in turn is driven with 1 V at 100 kHz while every other
* port is held at 0 V by its own source, so the current in a top plate's
* source is its capacitance to the driven plate.

* device
xdut ci1_t ci1_b ci2_t ci2_b ci3_t ci3_b c1in_t c1in_b c1d_t c1d_b c1c_t c1c_b
+ c2a_t c2a_b c2b_t c2b_b c3a_t c3a_b c3d_t c3d_b vss cap_array

* plates held at 0 V
vci1_t  ci1_t  0 dc 0 ac 0
vci2_t  ci2_t  0 dc 0 ac 0
vci3_t  ci3_t  0 dc 0 ac 0
vc1in_t c1in_t 0 dc 0 ac 0
vc1d_t  c1d_t  0 dc 0 ac 0
vc1c_t  c1c_t  0 dc 0 ac 0
vc2a_t  c2a_t  0 dc 0 ac 0
vc2b_t  c2b_t  0 dc 0 ac 0
vc3a_t  c3a_t  0 dc 0 ac 0
vc3d_t  c3d_t  0 dc 0 ac 0
vci1_b  ci1_b  0 dc 0 ac 0
vci2_b  ci2_b  0 dc 0 ac 0
vci3_b  ci3_b  0 dc 0 ac 0
vc1in_b c1in_b 0 dc 0 ac 0
vc1d_b  c1d_b  0 dc 0 ac 0
vc1c_b  c1c_b  0 dc 0 ac 0
vc2a_b  c2a_b  0 dc 0 ac 0
vc2b_b  c2b_b  0 dc 0 ac 0
vc3a_b  c3a_b  0 dc 0 ac 0
vc3d_b  c3d_b  0 dc 0 ac 0
vvss    vss    0 dc 0

.control
let omega = 2 * pi * 100e3
set plates = ( ci1 ci2 ci3 c1in c1d c1c c2a c2b c3a c3d )
set stray = 0

* capacitance of each capacitor, worst stray from its bottom plate
foreach i 1 2 3 4 5 6 7 8 9 10
  alter v{$plates[$i]}_b acmag = 1
  ac lin 1 100k 100k
  rusage time totiter accept rejected
  let value = imag(v{$plates[$i]}_t#branch) / omega
  set c_$plates[$i] = "$&value"
  foreach j 1 2 3 4 5 6 7 8 9 10
    if $i ne $j
      let worst = $stray
      let value = abs(imag(v{$plates[$j]}_t#branch)) / omega
      let worst = worst + (value - worst) * (value gt worst)
      set stray = "$&worst"
    end
  end
  alter v{$plates[$i]}_b acmag = 0
end

* branch ratios against units / 32 of their integrator
let ratio = abs(vector(7))
let ratio[0] = 32 * $c_c1in / $c_ci1 - 1
let ratio[1] = 32 * $c_c1d  / $c_ci1 - 1
let ratio[2] = 32 * $c_c1c  / $c_ci1 - 1
let ratio[3] = 16 * $c_c2a  / $c_ci2 - 1
let ratio[4] = 32 * $c_c2b  / $c_ci2 - 1
let ratio[5] = 16 * $c_c3a  / $c_ci3 - 1
let ratio[6] = 32 * $c_c3d  / $c_ci3 - 1

let ratio_err_pct = 100 * vecmax(abs(ratio))
let top_stray_ff = 1e15 * $stray
print ratio_err_pct top_stray_ff
.endc
.end
