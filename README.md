# KHULP anti-alias filter macro

KHULP is the anti-alias filter hard macro between the sensor pin and the
on-chip ADC of a microcontroller on IHP SG13G2. It is a third-order, 1 dB
Chebyshev switched-capacitor low-pass with a 20 kHz pass band, clocked at
2 MHz, built from sg13_hv devices for 3.0 to 3.6 V and -40 to 85 C, with a
wake-up sequencer in the 1.2 V core domain.

The filter is a leapfrog simulation of the doubly terminated LC ladder
(C1 = C3 = 2.02359, L2 = 0.994102) by three lossless discrete integrators.
Integrators 1 and 3 integrate on p1 and integrator 2 on p2, so every
coupling sees half a period of delay and the LDI mapping holds. Every
branch is a stray-insensitive switched capacitor of one or two 200 fF MIM
units into 32-unit integrating capacitors. The branches of one integrator
share their right-plate switches, which open on early phases so that
their charge injection does not depend on the signal. Nodes v1 and v2 are
scaled by one half for equal swing. The input branch is inverting, so the
macro is inverting (vout - vcm = -H(z) (vin - vcm)).

```
            1 kohm                                                     2 pF ADC, 1 MHz
 sensor ---/\/\/---> vin --[int 1]--v1--[int 2]--v2--[int 3]--v3--[buffer]--> vout
                              ^ |        ^ |           | ^
                              | +--------|-+-----------+ |   leapfrog couplings
                              +----------+               |   and terminations
 clk, pd, rst_n (1.2 V) --> [sequencer] --> [level shift] --> [phase gen] --> p1 p2 p1e p2e
 iref 10 uA -----> [bias mirror] --> OTAs, buffers     [vcm ref] --> [vcm buffer] --> vcm
```

## 1. Results

The figures below come from one whole `.ci/run` on a fresh clone with an
empty HOME (commit e3dd155, 26 Dec 2026, 12:50 to 15:12 UTC, 142 min
(8500 s) on 8 cores, exit 0). Four pair runs of the design notes shared
the machine for its last 48 min, beside its two last wake runs. 167 tests
passed, the array signed off with SIGNOFF PASS, and the macro signed off
with SIGNOFF PASS, with all 34 spec items and all 3 planted faults passed.
The lock comparison was not applicable, because the clone had no locked
originals beside it. The run is over CI's limit of 120 min (section 4).
The capacitor array is simulated from its extracted layout in every filter
bench; every other block is a schematic with estimated wire loads. Every
tone figure reads vout at the ADC's hold instant, 2 ns before the bottom
plate opens; the THD of the bench ADC's held samples is given beside it.
The dynamic range is an estimate from `.noise` and sampled kT/C, because
ngspice has no periodic noise analysis. The model figures come from the
real-number model at the extracted ratios, with the OTA gain of the same
corner's ota_loop run. The datasheet (doc/datasheet.rst) gives the same
figures with their curves.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Gain, 2 Vpp 10 kHz (dB) | -0.992 | -0.998 | -0.992 | -1.6 to -0.4 | thd10k |
| THD, 2 Vpp 10 kHz through 1 kohm, vout at the hold (dBc) | -74.1 | -67.3 | -80.6 | at most -60 (stretch -70) | thd10k |
| THD, the same, held ADC samples (dBc) | -72.4 | -66.8 | -78.4 | | thd10k |
| LDI response against transistors, 10 kHz (dB) | 0.003 | 0.003 | 0.004 | at most 0.3 | thd10k |
| Output offset, vout - (2 vcm - vin) (mV) | -3.27 | -1.59 | -3.69 | | thd10k |
| Gain, 2 Vpp 20 kHz (dB) | -1.189 | -1.191 | -1.193 | -1.6 to -0.4 | tone20k |
| Gain, 20 kHz, 3 mismatch samples at tt (dB) | -1.208 to -1.185 | | | -1.6 to -0.4 | tone20k |
| LDI response against transistors, 20 kHz (dB) | 0.012 | 0.015 | 0.017 | at most 0.3 | tone20k |
| Attenuation at 120 kHz (dB) | 52.81 | 52.80 | 52.96 | at least 40 | tone120k |
| LDI response against transistors, 120 kHz (dB) | 0.009 | 0.002 | 0.158 | at most 0.3 | tone120k |
| 120 kHz ripple on vcm (mV) | 0.006 | 0.002 | 0.009 | | tone120k |
| Ready after power-down release (us) | 200.6 | 200.6 | 200.6 | at most 250 | wake |
| Ready after 1% settling (us) | 53.0 | 53.0 | 53.0 | at least 0 | wake |
| Active current (mA) | 0.416 | | | at most 0.7 | active |
| Power-down current (uA) | | | 0.060 | at most 1 | pd |
| Dynamic range, estimate (dB) | 74.49 | 75.66 | 73.58 | at least 72 | noise |
| OTA phase margin (deg) | 68.5 | 68.9 | 68.1 | at least 60 | ota_loop |
| OTA phase margin at -40 and 85 C (deg) | | | 64.8 worst | at least 60 (own row) | ota_loop |
| OTA DC loop gain, vcm +- 1.05 V (dB) | 82.1 | 80.6 | 78.4 | at least 66 (own row) | ota_loop |
| OTA settling to 0.01% (ns) | 145.5 | 144.8 | 142.2 | at most 200 (own row) | ota_settle |
| Buffer phase margin (deg) | 74.5 | 78.9 | 68.3 | at least 60 | buffer_loop |
| Buffer THD at the ADC's hold (dBc) | -87.7 | -88.2 | -93.0 | at most -70 (own row) | buffer_kick |
| Bench ADC settling at the hold (uV) | 3.2 | 4.5 | 2.5 | at most 200 (own row) | buffer_kick |
| Follower THD, 3 mismatch samples (dBc) | -83.1 worst | | | at most -60 (own row) | buffer_thd |
| Bias and vcm start-up to 1% (us) | 4.39 | 5.23 | 3.61 | at most 20 | startup |
| vcm output impedance, 10 to 200 kHz (ohm) | 43.6 | 39.7 | 46.9 | at most 100 (own row) | vcm_z |
| vcm recovery after a kick (ns) | 70.4 | 61.5 | 75.8 | at most 200 (own row) | vcm_z |
| Phase non-overlap (ns) | 18.3 | 19.5 | 17.0 | at least 10 (own row) | phases |
| Early lead (ns) | 7.2 | 7.0 | 7.1 | at least 3 (own row) | phases |
| Model gain, 20 kHz (dB) | -1.180 | -1.181 | -1.182 | | tone20k, model |
| Model against transistors, 20 kHz (dB) | 0.009 | 0.011 | 0.011 | at most 0.3 | tone20k, model |
| Model against transistors, 3 mismatch samples (dB) | 0.005 to 0.029 | | | at most 0.3 | tone20k, model |
| Sequencer testbench failures, Icarus / Verilator | 0 / 0 | | | 0 | seq |
| Unknown outputs after reset, Icarus | 0 | | | 0 | seq |
| Routing violations / setup / hold slack (ns), slow and fast, 5% derate | 0 / 98.69 / 0.136 | | | 0 / at least 0 / at least 0 | flow |
| Array ratio error (%) | 0.089 | 0.081 | 0.098 | at most 0.5 (own row) | cap_array matrix, extracted |
| Array top-plate stray (fF) | 2.30 | 2.30 | 2.30 | at most 3 (own row) | cap_array matrix, extracted |

The capacitor array passes the kit's DRC deck and LVS, and its planted
layout fault (a feed across ci1's top plates) is caught by the stray row.
Rows that are not met yet, or not built, are listed with their reason in
`signoff/pending`, which CI prints.

## 2. Use

Set up the tools and Python packages, then build the sequencer and the
capacitor array's layout:

    python3 -m pip install -r requirements.txt && make all

Run the tests (Python measurements, the sequencer testbench and the
project's own kit-rule scripts on the drawn array):

    make test

Run the whole filter at the typical corner (2 Vpp 10 kHz tone, gain and
THD):

    make filter

Other targets: `make layout-png` draws doc/cap_array.png from the layout,
and `make crossings` runs each block's shortest bench at the crossings of
the supply, temperature and passive ranges (outside CI, logs in
build/crossings/). `make model-sweep` runs the real-number model of the
ladder (model/khulp_ladder.sv, in Icarus) from 100 Hz to 980 kHz, over the
input amplitude and over a DC input, and writes build/model/ with a
summary. `make plots RUN=build/signoff/khulp` draws the datasheet's curves
from a sign-off run and the model sweep.

The datasheet is doc/datasheet.rst.

The bench ADC samples vout in the macro's sampling window, which the ADC
must keep: reset to mid-supply from 0 to 25 ns after a rising clock edge,
track from 50 ns to 490 ns, bottom plate opened 5 ns before the track
switch, one conversion for every second rising edge. The kick of the 2 pF
then lands while integrator 3 integrates, ahead of every branch that
samples v3.

## 3. Sign-off

The project needs the `signoff` tool. `signoff run signoff/khulp.toml`
runs every bench at the typical, slow and fast corners and holds each figure
to the specification, whose rows are the locked file
`signoff/khulp.limits.toml`, and to the project's own rows. The capacitor
array is simulated from its extracted layout in every filter bench; the
other blocks are schematics with estimated wire loads.
The tone20k bench also runs the OTA block and the real-number model at the
extracted ratios at each corner and sample, and prints which figure comes
from the model, the LDI function or the transistors. The seq bench runs a
self-checking testbench of the sequencer around the model in Icarus and
Verilator, and the flow bench takes the sequencer through the stock
OpenROAD flow on sg13g2_stdcell at 1.2 V and times it at its slow and fast
corners with a 5% derate. Three planted faults (an OTA cascode gate, the
buffer's Miller capacitor and the sequencer's release flop) must each fail
their row.
`signoff run signoff/cap_array.toml` signs off the drawn array (DRC, LVS,
extraction, its own ratio and stray rows and its planted layout fault).
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`. `.ci/run` installs
what it uses, builds, runs the tests and runs `signoff run` on every
configuration in `signoff/`.

## 4. Simulation cost

The whole-filter benches dominate the run. Every deck prints its CPU time
and time points after each analysis (ngspice `rusage`), and
`make cost RUN=build/signoff/khulp` gathers them. The table below is that
of the CI run of section 1 (commit e3dd155, 26 Dec 2026), with the
simulator at reltol 1e-4 and gear integration and one thread a run.

| Bench | Point | ngspice runs | CPU min | Accepted | Rejected | Wall min |
|---|---|---|---|---|---|---|
| thd10k | slow | 1 | 92.5 | 449184 | 172181 | 92.6 |
| thd10k | fast | 1 | 91.0 | 445125 | 165501 | 91.1 |
| thd10k | tt | 1 | 90.2 | 450379 | 166340 | 90.3 |
| wake | tt | 1 | 58.9 | 297507 | 111684 | 106.3 |
| wake | slow | 1 | 54.5 | 297192 | 114123 | 141.2 |
| wake | fast | 1 | 52.5 | 293290 | 109430 | 141.3 |
| tone20k | tt_sample_3 | 2 | 48.1 | 233320 | 87629 | 48.2 |
| tone20k | tt | 2 | 46.5 | 233261 | 86223 | 46.6 |
| tone120k | slow | 1 | 45.8 | 207909 | 81342 | 91.1 |
| tone20k | slow | 2 | 45.3 | 233337 | 89639 | 45.4 |
| tone20k | tt_sample_2 | 2 | 44.4 | 233315 | 83200 | 44.5 |
| tone20k | tt_sample_1 | 2 | 43.6 | 233436 | 85656 | 43.7 |
| tone20k | fast | 2 | 43.5 | 230440 | 85610 | 43.6 |
| tone120k | fast | 1 | 42.5 | 206226 | 77466 | 88.7 |
| tone120k | tt | 1 | 42.1 | 209054 | 79197 | 86.6 |
| active | tt | 1 | 5.3 | 27329 | 9553 | 96.4 |
| pd | fast | 1 | 3.1 | 18206 | 5603 | 94.2 |
| phases | tt | 1 | 1.6 | 33864 | 6059 | 95.6 |
| phases | fast | 1 | 1.6 | 33711 | 5809 | 96.2 |
| phases | slow | 1 | 1.5 | 33680 | 5852 | 95.7 |
| ota_settle | slow | 1 | 0.6 | 21523 | 124 | 0.6 |
| ota_settle | tt | 1 | 0.6 | 21536 | 104 | 0.6 |
| buffer_kick | fast | 1 | 0.5 | 44974 | 10095 | 0.6 |
| ota_settle | fast | 1 | 0.5 | 21547 | 107 | 0.5 |
| buffer_kick | tt | 1 | 0.5 | 44552 | 9934 | 0.5 |
| buffer_kick | slow | 1 | 0.4 | 43359 | 9931 | 0.5 |
| startup | slow | 1 | 0.2 | 8142 | 92 | 0.2 |
| startup | tt | 1 | 0.1 | 8126 | 78 | 0.1 |
| startup | fast | 1 | 0.1 | 8110 | 67 | 0.1 |
| vcm_z | fast | 1 | 0.1 | 12297 | 564 | 0.1 |
| vcm_z | slow | 1 | 0.1 | 12064 | 532 | 0.1 |
| faults/ota_cascode_gate_vbn/run |  | 3 | 0.1 | 0 | 0 | 0.1 |
| vcm_z | tt | 1 | 0.1 | 12100 | 529 | 0.1 |
| ota_loop | tt_temp_-40 | 1 | 0.0 | 0 | 0 | 0.1 |
| ota_loop | tt | 1 | 0.0 | 0 | 0 | 0.1 |
| ota_loop | slow_temp_-40 | 1 | 0.0 | 0 | 0 | 0.1 |
| ota_loop | slow | 1 | 0.0 | 0 | 0 | 0.0 |
| ota_loop | fast | 1 | 0.0 | 0 | 0 | 0.0 |
| ota_loop | tt_temp_85 | 1 | 0.0 | 0 | 0 | 0.0 |
| ota_loop | fast_temp_85 | 1 | 0.0 | 0 | 0 | 0.0 |
| ota_loop | slow_temp_85 | 1 | 0.0 | 0 | 0 | 0.0 |
| ota_loop | fast_temp_-40 | 1 | 0.0 | 0 | 0 | 0.0 |
| faults/buffer_miller_cap_small/run |  | 3 | 0.0 | 0 | 0 | 0.0 |
| buffer_thd | tt_sample_2 | 1 | 0.0 | 0 | 0 | 0.0 |
| buffer_thd | tt_sample_3 | 1 | 0.0 | 0 | 0 | 0.0 |
| buffer_thd | tt_sample_1 | 1 | 0.0 | 0 | 0 | 0.0 |
| noise | fast | 3 | 0.0 | 0 | 0 | 0.1 |
| noise | slow | 3 | 0.0 | 0 | 0 | 0.1 |
| buffer_loop | tt | 1 | 0.0 | 0 | 0 | 0.0 |
| noise | tt | 3 | 0.0 | 0 | 0 | 0.1 |
| buffer_loop | slow | 1 | 0.0 | 0 | 0 | 0.0 |
| buffer_loop | fast | 1 | 0.0 | 0 | 0 | 0.0 |

total CPU 859.0 min in 68 ngspice runs at 52 points; wall 141.6 min from the first to the last file of build/signoff/khulp

The decks hold 3864 us of whole-filter transient, against 5472 us before
the pre-roll and the shorter windows (KHULP Design Notes, section 5). This
machine ran them at 13 to 15 s of CPU a microsecond with every core busy
(thd10k 90 to 93 min for 367 us), about twice the 6.8 s on which the
450 CPU-minute budget rests. signoff starts the benches in the order in
which the rows name them, so one tone20k run, one tone120k run and the
wake run at slow followed each other on one core (634 us), and the run
took 142 min, over CI's limit of 120 min. Cheaper solver settings stall the whole-filter decks
at slow (KHULP Design Notes, sections 5.8 and 5.10). The run is listed as
open in `signoff/pending` against the 60 min budget.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; ladder.spice and khulp.spice are the levels above |
| rtl/ | wake-up sequencer and its testbenches |
| model/ | real-number SystemVerilog model of the ladder and its tone testbench |
| flow/ | OpenROAD flow settings and constraints of the sequencer |
| layout/ | the capacitor array's layout script and the project's own kit-rule scripts |
| benches/ | ngspice decks, one per bench, and the noise decks that khulp.noise_bench fills in |
| khulp/ | Python measurements (LDI response, tones, settling, noise) and the command benches (tone20k, noise, seq, flow) |
| tests/ | known-answer tests, with inputs in tests/cases and fault patches in tests/faults |
| signoff/ | sign-off configurations, locked limits and open items |
| crossings/ | the configuration of the crossings runs (not run in CI) |
| doc/ | datasheet and its curves, design review findings, design notes, OTA and array notes |
