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
their charge injection does not depend on the signal; as the right plates
only ever sit at vcm, each of those switches is a single nmos, which
leaves about a tenth of a transmission gate's charge on the integrators
(KHULP Design Notes, section 6.8). Nodes v1 and v2 are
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
empty HOME (commit 10312f0, 27 Dec 2026, 14:51 to 15:47 UTC, 56.0 min
(3362 s) on 8 cores, exit 0); nothing else ran on the machine but process
listings and log reads. 167 tests passed, the array signed off with
SIGNOFF PASS, and the macro with SIGNOFF OPEN: 36 of 37 spec items and all
3 planted faults passed, and the one open item, the output offset over
the mismatch samples (+4.01 mV on sample 1 against at most 4), is listed
in `signoff/pending`. Every figure and every deck's time points are those
of the CI run of commit 39c90cb (27 Dec, 08:44 UTC), which has the same
netlist and took 85.9 min. The lock comparison was not applicable,
because the clone had no locked originals beside it. The run is inside
the 60 min budget this time but over its 330 CPU-minutes (section 4).
The capacitor array is simulated from its extracted layout in every filter
bench; every other block is a schematic with estimated wire loads. Every
tone figure reads vout at the ADC's hold instant, 2 ns before the bottom
plate opens; the THD of the bench ADC's held samples is given beside it.
The dynamic range is an estimate from `.noise` and sampled kT/C, because
ngspice has no periodic noise analysis. The model figures come from the
real-number model at the extracted ratios, with the OTA gain of the same
corner's ota_loop run. The datasheet (doc/datasheet.rst) gives the
figures of the CI run of commit ffa7413 with their curves; they differ
from these only in the tone20k figures, by no more than the pairs of
KHULP Design Notes, section 6.9.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Gain, 2 Vpp 10 kHz (dB) | -0.992 | -0.998 | -0.992 | -1.6 to -0.4 | thd10k |
| THD, 2 Vpp 10 kHz through 1 kohm, vout at the hold (dBc) | -76.3 | -67.8 | -78.7 | at most -60 (stretch -70) | thd10k |
| THD, the same, held ADC samples (dBc) | -74.5 | -67.5 | -78.6 | | thd10k |
| LDI response against transistors, 10 kHz (dB) | 0.003 | 0.002 | 0.004 | at most 0.3 | thd10k |
| Output offset, vout - (2 vcm - vin) (mV) | -0.17 | -0.13 | +0.89 | -4 to 4 (own row) | tone20k |
| Output offset, 3 mismatch samples at tt (mV) | +4.01, -1.01, +0.31 | | | -4 to 4 (own row; missed on sample 1, open) | tone20k |
| Gain, 2 Vpp 20 kHz (dB) | -1.188 | -1.189 | -1.194 | -1.6 to -0.4 | tone20k |
| Gain, 20 kHz, 3 mismatch samples at tt (dB) | -1.200 to -1.169 | | | -1.6 to -0.4 | tone20k |
| LDI response against transistors, 20 kHz (dB) | 0.011 | 0.013 | 0.017 | at most 0.3 | tone20k |
| Attenuation at 120 kHz (dB) | 52.80 | 52.80 | 52.96 | at least 40 | tone120k |
| LDI response against transistors, 120 kHz (dB) | 0.002 | 0.003 | 0.159 | at most 0.3 | tone120k |
| 120 kHz ripple on vcm (mV) | 0.005 | 0.002 | 0.016 | | tone120k |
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
| Buffer THD at the ADC's hold (dBc) | -87.7 | -88.4 | -92.9 | at most -70 (own row) | buffer_kick |
| Bench ADC settling at the hold (uV) | 3.2 | 4.5 | 2.4 | at most 200 (own row) | buffer_kick |
| Follower THD, 3 mismatch samples (dBc) | -83.1 worst | | | at most -60 (own row) | buffer_thd |
| Bias and vcm start-up to 1% (us) | 4.39 | 5.23 | 3.61 | at most 20 | startup |
| vcm output impedance, 10 to 200 kHz (ohm) | 43.6 | 39.7 | 46.9 | at most 100 (own row) | vcm_z |
| vcm recovery after a kick (ns) | 70.5 | 61.7 | 76.1 | at most 200 (own row) | vcm_z |
| Phase non-overlap, switch levels at 20 and 80% of vdda (ns) | 19.06 | 16.44 | 21.79 | at least 10 (own row) | phases |
| Early lead, both polarities (ns) | 6.65 | 6.43 | 6.89 | at least 3 (own row) | phases |
| Polarity skew of the phase lines (ns) | 0.26 | 0.40 | 0.52 | at most 2 (own row) | phases |
| Model gain, 20 kHz (dB) | -1.180 | -1.181 | -1.182 | | tone20k, model |
| Model against transistors, 20 kHz (dB) | 0.008 | 0.008 | 0.011 | at most 0.3 | tone20k, model |
| Model against transistors, 3 mismatch samples (dB) | 0.009 to 0.020 | | | at most 0.3 | tone20k, model |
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

The whole-filter benches dominate the run. Every deck prints its analysis
time and time points after each analysis (ngspice `rusage`), and
`make cost RUN=build/signoff/khulp` gathers them. The table below is that
of the CI run of section 1 (commit 10312f0, 27 Dec 2026), with the
simulator at reltol 1e-4, gear integration and xtrtol 7 from the
configuration, xtrtol 21 set in the control sections of the tone20k and
wake decks (KHULP Design Notes, section 6.9), and one thread a run. The
column headed Analysis min is ngspice's printed analysis time, which is
elapsed time and counts the time that a run waits for a core (a run
pinned to one core beside a busy loop printed 21.5 s for 10.8 s of CPU).
`.ci/run` prints the CPU of the whole sign-off from bash's `time`: this
run's took 3330 s and 24,506 s of user and 168 s of system CPU, 411
CPU-minutes.

| Bench | Point | ngspice runs | Analysis min | Accepted | Rejected | Wall min |
|---|---|---|---|---|---|---|
| thd10k | slow | 1 | 55.0 | 450615 | 168774 | 55.1 |
| thd10k | tt | 1 | 54.9 | 454309 | 166661 | 55.0 |
| thd10k | fast | 1 | 54.3 | 451143 | 165990 | 54.4 |
| tone120k | tt | 1 | 28.8 | 210741 | 77548 | 29.5 |
| wake | slow | 1 | 26.3 | 199075 | 71957 | 51.3 |
| wake | tt | 1 | 25.6 | 204384 | 73582 | 50.2 |
| wake | fast | 1 | 25.4 | 205169 | 70079 | 50.5 |
| tone120k | slow | 1 | 25.1 | 208739 | 78428 | 49.0 |
| tone120k | fast | 1 | 24.9 | 209474 | 77672 | 49.3 |
| tone20k | slow | 2 | 24.4 | 156569 | 56228 | 24.5 |
| tone20k | fast | 2 | 24.3 | 162005 | 55686 | 24.4 |
| tone20k | tt_sample_3 | 2 | 24.3 | 161525 | 57920 | 24.4 |
| tone20k | tt_sample_1 | 2 | 23.8 | 160536 | 58141 | 23.9 |
| tone20k | tt_sample_2 | 2 | 23.6 | 161501 | 56459 | 23.7 |
| tone20k | tt | 2 | 23.1 | 161003 | 56915 | 23.2 |
| active | tt | 1 | 3.5 | 27427 | 9426 | 31.1 |
| pd | fast | 1 | 2.4 | 18299 | 5600 | 27.6 |
| phases | tt | 1 | 1.2 | 34599 | 6220 | 33.8 |
| phases | fast | 1 | 1.1 | 34731 | 6395 | 35.0 |
| phases | slow | 1 | 1.1 | 34333 | 6014 | 33.9 |
| buffer_kick | slow | 1 | 0.5 | 43464 | 9923 | 0.5 |
| buffer_kick | fast | 1 | 0.5 | 44780 | 10041 | 0.5 |
| buffer_kick | tt | 1 | 0.4 | 44261 | 9907 | 0.4 |
| ota_settle | slow | 1 | 0.4 | 21523 | 124 | 0.4 |
| ota_settle | fast | 1 | 0.4 | 21547 | 107 | 0.4 |
| ota_settle | tt | 1 | 0.4 | 21536 | 104 | 0.4 |
| startup | slow | 1 | 0.1 | 8142 | 92 | 0.1 |
| startup | fast | 1 | 0.1 | 8110 | 67 | 0.1 |
| startup | tt | 1 | 0.1 | 8126 | 78 | 0.1 |
| vcm_z | slow | 1 | 0.1 | 12040 | 486 | 0.1 |
| vcm_z | fast | 1 | 0.1 | 12288 | 560 | 0.1 |
| vcm_z | tt | 1 | 0.1 | 12099 | 514 | 0.1 |
| faults/ota_cascode_gate_vbn/run |  | 3 | 0.1 | 0 | 0 | 0.0 |
| ota_loop | tt | 1 | 0.0 | 0 | 0 | 0.1 |
| ota_loop | slow_temp_-40 | 1 | 0.0 | 0 | 0 | 0.0 |
| ota_loop | slow_temp_85 | 1 | 0.0 | 0 | 0 | 0.0 |
| ota_loop | tt_temp_85 | 1 | 0.0 | 0 | 0 | 0.0 |
| ota_loop | tt_temp_-40 | 1 | 0.0 | 0 | 0 | 0.0 |
| ota_loop | slow | 1 | 0.0 | 0 | 0 | 0.0 |
| ota_loop | fast_temp_85 | 1 | 0.0 | 0 | 0 | 0.0 |
| ota_loop | fast | 1 | 0.0 | 0 | 0 | 0.0 |
| ota_loop | fast_temp_-40 | 1 | 0.0 | 0 | 0 | 0.0 |
| faults/buffer_miller_cap_small/run |  | 3 | 0.0 | 0 | 0 | 0.0 |
| buffer_loop | tt | 1 | 0.0 | 0 | 0 | 0.0 |
| buffer_thd | tt_sample_3 | 1 | 0.0 | 0 | 0 | 0.0 |
| buffer_thd | tt_sample_1 | 1 | 0.0 | 0 | 0 | 0.0 |
| buffer_thd | tt_sample_2 | 1 | 0.0 | 0 | 0 | 0.0 |
| buffer_loop | slow | 1 | 0.0 | 0 | 0 | 0.0 |
| buffer_loop | fast | 1 | 0.0 | 0 | 0 | 0.0 |
| noise | slow | 3 | 0.0 | 0 | 0 | 0.0 |
| noise | tt | 3 | 0.0 | 0 | 0 | 0.0 |
| noise | fast | 3 | 0.0 | 0 | 0 | 0.0 |

total analysis time 476.8 min in 68 ngspice runs at 52 points; wall 55.9 min from the first to the last file of build/signoff/khulp

The decks hold 3864 us of whole-filter transient, and every deck took the
time points of the CI run of commit 39c90cb to the last one. That run
took 85.9 min, and the CI run of commit c04c09d (larger amplifier pairs,
taken back, KHULP Design Notes, section 6.10), with the same decks and
about as many points, 80.9 min and 594 CPU-minutes. The machine ran the
same work about a third faster in this run, so its 56.0 min does not
show that the 60 min budget holds; the 330 CPU-minutes are not met in
either run that measured them. The three thd10k runs, which stay at 367 us and the
configuration's settings for their THD, end the run (55 min here, 84 to
85 min in the run of 39c90cb). The budget stays listed as open in
`signoff/pending`.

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
