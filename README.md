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
empty HOME (commit 3e62923, 24 Dec 2026, 20:10 to 22:02 UTC, 111 min
(6683 s) on 8 cores, exit 0, 132 tests passed, SIGNOFF PASS for the array
and SIGNOFF OPEN for the macro with 32 of 34 spec items and all 3 planted
faults passed). Every row figure that this run shares with the CI run of
24 Dec 09:08 UTC is equal to it, compared row by row. The capacitor
array is simulated from its extracted layout in every filter bench; every
other block is a schematic with estimated wire loads. The dynamic range is
an estimate from `.noise` and sampled kT/C, because ngspice has no periodic
noise analysis. The model figures come from the real-number model at the
extracted ratios, with the OTA gain of the same corner's ota_loop run. The
datasheet (doc/datasheet.rst) gives the same figures with their curves.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Gain, 2 Vpp 10 kHz (dB) | -0.992 | -0.998 | -0.990 | -1.6 to -0.4 | thd10k |
| THD, 2 Vpp 10 kHz through 1 kohm (dBc) | -72.6 | -67.6 | -76.9 | at most -60 (stretch -70) | thd10k |
| LDI response against transistors, 10 kHz (dB) | 0.004 | 0.003 | 0.005 | at most 0.3 | thd10k |
| Gain, 2 Vpp 20 kHz (dB) | -1.191 | -1.194 | -1.196 | -1.6 to -0.4 | tone20k |
| Gain, 20 kHz, 3 mismatch samples at tt (dB) | -1.213 to -1.187 | | | -1.6 to -0.4 | tone20k |
| LDI response against transistors, 20 kHz (dB) | 0.015 | 0.017 | 0.020 | at most 0.3 | tone20k |
| Attenuation at 120 kHz (dB) | 52.76 | refused by the settling check (a); 52.83 at reltol 1e-5 (b) | refused by the settling check (a) | at least 40 | tone120k |
| LDI response against transistors, 120 kHz (dB) | 0.036 | refused (a); 0.034 at reltol 1e-5 (b) | refused (a) | at most 0.3 | tone120k |
| 120 kHz ripple on vcm (mV) | 0.068 | | | | tone120k |
| Ready after power-down release (us) | 200.6 | 200.6 | 200.6 | at most 250 | wake |
| Ready after 1% settling (us) | 51.8 | 51.8 | 51.8 | at least 0 | wake |
| Active current (mA) | 0.417 | | | at most 0.7 | active |
| Power-down current (uA) | | | 0.268 | at most 1 | pd |
| Dynamic range, estimate (dB) | 74.79 | 75.92 | 73.89 | at least 72 | noise |
| OTA phase margin (deg) | 68.5 | 68.9 | 68.1 | at least 60 | ota_loop |
| OTA phase margin at -40 and 85 C (deg) | | | 64.8 worst | at least 60 (own row) | ota_loop |
| OTA DC loop gain, vcm +- 1.05 V (dB) | 81.6 | 80.3 | 78.1 | at least 66 (own row) | ota_loop |
| OTA settling to 0.01% (ns) | 144.4 | 143.9 | 140.9 | at most 200 (own row) | ota_settle |
| Buffer phase margin (deg) | 74.5 | 78.9 | 68.3 | at least 60 | buffer_loop |
| Buffer THD at the ADC's hold (dBc) | -87.7 | -88.6 | -92.9 | at most -70 (own row) | buffer_kick |
| Bench ADC settling at the hold (uV) | 3.4 | 4.8 | 2.4 | at most 200 (own row) | buffer_kick |
| Follower THD, 3 mismatch samples (dBc) | -83.0 worst | | | at most -60 (own row) | buffer_thd |
| Bias and vcm start-up to 1% (us) | 4.39 | 5.25 | 3.61 | at most 20 | startup |
| vcm output impedance, 10 to 200 kHz (ohm) | 43.6 | 39.7 | 46.9 | at most 100 (own row) | vcm_z |
| vcm recovery after a kick (ns) | 70.5 | 61.8 | 76.3 | at most 200 (own row) | vcm_z |
| Phase non-overlap (ns) | 18.3 | 19.5 | 17.0 | at least 10 (own row) | phases |
| Early lead (ns) | 7.2 | 7.0 | 7.1 | at least 3 (own row) | phases |
| Model gain, 20 kHz (dB) | -1.180 | -1.181 | -1.183 | | tone20k, model |
| Model against transistors, 20 kHz (dB) | 0.011 | 0.013 | 0.014 | at most 0.3 | tone20k, model |
| Model against transistors, 3 mismatch samples (dB) | 0.007 to 0.033 | | | at most 0.3 | tone20k, model |
| Sequencer testbench failures, Icarus / Verilator | 0 / 0 | | | 0 | seq |
| Unknown outputs after reset, Icarus | 0 | | | 0 | seq |
| Routing violations / setup / hold slack (ns), slow and fast, 5% derate | 0 / 98.69 / 0.136 | | | 0 / at least 0 / at least 0 | flow |
| Array ratio error (%) | 0.089 | 0.081 | 0.098 | at most 0.5 (own row) | cap_array matrix, extracted |
| Array top-plate stray (fF) | 2.30 | 2.30 | 2.30 | at most 3 (own row) | cap_array matrix, extracted |

The capacitor array passes the kit's DRC deck and LVS, and its planted
layout fault (a feed across ci1's top plates) is caught by the stray row.
Rows that are not met yet, or not built, are listed with their reason in
`signoff/pending`, which CI prints.

(a) At the committed reltol 1e-4 the bench ADC's hold transfer jumps by up
to 180 uV between samples, and the settling check refuses the windows at
slow and fast. A whole CI run on a clean clone with that deck alone at
reltol 1e-5 (commit 4ada329, 24 Dec, 14:49 to 16:47 UTC) met both rows:
52.84/52.83/52.85 dB and 0.040/0.035/0.048 dB at tt/slow/fast, but took
118 min, so the deck stays at 1e-4 (KHULP Design Notes, section 3.10).
(b) Single run at slow, reltol 1e-5, windows from 200 us after the
release, 24 Dec afternoon (KHULP Design Notes, section 3.10); not a CI
run. In the run of 20:10 UTC the 120 kHz windows were refused again at slow
(-52.741 against -52.818 dB) and fast (-52.905 against -52.894 dB), and tt
read 52.76 dB and 0.036 dB.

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

The whole-filter benches dominate the run. With reltol 1e-4 and gear
integration one clock period costs about 3.2 s of CPU (about 240 PSP
devices and 560 to 820 time points a period). Looser settings ran 1.8 to
2.8 times faster but stopped some 10 kHz runs with "timestep too small" at
the start of p2, so they are not used (KHULP Design Notes, section 3.2).
The runs of 24 Dec took the CPU times below, eight runs sharing eight
cores.

| Bench | Simulated | CPU per run |
|---|---|---|
| thd10k | 478 us | 51 to 53 min |
| tone120k | 358 us | 37 to 38 min (about 78 min at 328 us and reltol 1e-5, CI run of 14:49 UTC) |
| tone20k | 300 us | 33 min |
| wake | 300 us | 32 min |
| active, pd, phases | 40 to 50 us | 1 to 3 min |
| ota_loop, ota_settle, buffer_loop, buffer_kick, startup, vcm_z, buffer_thd, noise | short | under 25 s |

The whole `.ci/run` took 111 min on 8 cores (6683 s, 24 Dec 20:10 UTC),
over the 60 min budget and inside the 120 min CI limit; it is listed as
open in `signoff/pending`. Its runs took longer than those of the 09:08
run on the same decks (thd10k about 70 min against 51 to 53 min), and the
wake runs at slow and fast waited for a free core until the 10 kHz runs
ended, so the run's length is the 10 kHz runs plus one wake run. The
model, seq, flow and fault runs took under 5 min of CPU together. On 2
cores the whole run would not fit. The same CI with the 120 kHz deck at
reltol 1e-5 took 118 min, too close to the 120 min limit, and was not
kept.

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
