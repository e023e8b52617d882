# Orgalow

Orgalow is the controller-side data slice of an LPDDR4-style DRAM interface on SKY130. It carries
one DQ bit and its DQS_t/DQS_c strobe pair at 1.6 Gb/s per pin, with unmatched source-synchronous
clocking and ground-terminated LVSTL signalling at VDDQ = 1.2 V, and runs its logic and receivers
from VDD = 1.8 V. The read path uses asynchronous-feedback CTLEs (AF-CTLE): on the strobe pair the
feedback holds the state through the 0 V idle, and on DQ it acts as an unclocked DFE. The blocks
are hand-written ngspice subcircuits on the kit's devices.

```
 WRITE                                                                               far end (testbench)
 logic: write FIFO -> ser16to8 -> txser 8:1 -1.6G-> lvstl_drv -> pad_esd ===== channel ===== 400 fF, 48 ohm ODT, receiver
 logic: strobe pattern -> txser -q/qb-> lvstl_drv x2 -> pad_esd x2 ====== DQS_t/DQS_c ====
 READ                                                                                DRAM-side driver, VOH = VDDQ/3
 pad_esd + lvstl_drv (ODT) -> afctle (DQ vs Vref, DFE) -outp/outn-+-> sa_latch (rise) -> deser4 -+-> q0..q3, p0..p2, phase
 pad_esd x2 + ODT -> afctle (DQS pair, hold) -y-> dqs_dly -clk/clkb-+-> sa_latch (fall) -> deser4 -+   -> logic: des8to16 -> read FIFO
 vref_dac -> Vref          bias_gen -> afctle bias          zq_cmp -> logic: zq_loop (ZQ calibration)
 logic: regs, sequencer, read_train (8 DQ), prbs7, on the system clock
```

## Results

From the CI run of 2026-12-22 on a clean clone beside ../shared with an empty HOME, at commit
d948e0b (`.ci/run`, 61.2 minutes on the clock and 438.9 CPU minutes on 8 cores, over the 60-minute
bar). It exited 0: signoff/orgalow.toml and signoff/afctle.toml both ended SIGNOFF OPEN, with
every open row in signoff/pending. "On the schematic" means that the main configuration simulates
the schematic: the drawn AF-CTLE is judged in signoff/afctle.toml alone, for the reason in the
Layout section. Rows not met stand in signoff/pending with their reasons. The tables are signoff's
spec/table.md of that run, first the main configuration, then the drawn AF-CTLE.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lane bit errors, write and read, typical corner (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Lane bits compared, write and read, typical corner (transistors) | at least 384 | 400 | bits | tt | 400 | 400 | met on the schematic |
| Lane bit errors, write and read, every corner (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Lane bits compared, write and read, every corner (transistors) | at least 384 | 400 | bits | tt | 400 | 400 | met on the schematic |
| Read eye width at the DQ sampler input, slow corner, extracted AF-CTLE (transistors) | at least 0.55 | 0.6128 | UI | ss | 0.6128 | 0.6128 | met on the schematic |
| Read eye width at the DQ sampler input, slow corner, extracted (stretch) | at least 0.6 | 0.6128 | UI | ss | 0.6128 | 0.6128 | met on the schematic (stretch) |
| Model against transistors on the sampler-input eye width, absolute error | at most 20 | 10.84 | % | ss | 0.87 | 10.84 | met on the schematic |
| Read energy per bit, controller supplies (transistors, stretch) | at most 2 | 5.1287 | pJ/bit | ff | 3.7789 | 5.1287 | missed on the schematic (stretch) |
| Write energy per bit, controller supplies (transistors, stretch) | at most 5 | 5.3462 | pJ/bit | ff | 4.3171 | 5.3462 | missed on the schematic (stretch) |
| DQS receiver output edges over 200 ns of idle, 30 mV peak differential noise, mismatch, no trim (transistors) | at most 0 | 0 | edges | tt sample 1 | 0 | 0 | met on the schematic |
| DQS edges of the burst after idle that the receiver output misses or adds (transistors) | at most 0 | 0 | edges | tt sample 1 | 0 | 0 | met on the schematic |
| Pull-down impedance at VDDQ/3 after ZQ calibration (transistors) | at least 43.2, at most 52.8 | 48.321 | ohm | ff | 48.116 | 48.321 | met on the schematic |
| Pull-down impedance at VDDQ/3 after ZQ calibration, mismatch at the typical corner (transistors) | at least 43.2, at most 52.8 | 48.781 | ohm | tt sample 10 | 47.767 | 48.781 | met on the schematic |
| DQ feedback delay at its shortest code (transistors) | at most 0.8 | 0.59419 | UI | ss | 0.41231 | 0.59419 | met on the schematic |
| DQ feedback delay at its longest code (transistors) | at least 1.2 | 1.2552 | UI | ff | 1.2552 | 3.039 | met on the schematic |
| DQS delay largest step, slow corner (transistors) | at most 25 | 15.325 | ps | ss | 15.325 | 15.325 | met on the schematic |
| DQS delay range, fast corner (transistors) | at least 1 | 1.795 | UI | ff | 1.795 | 1.795 | met on the schematic |
| DQS delay smallest step, every corner (transistors) | at least 0 | 8.065 | ps | ff | 8.065 | 12.245 | met on the schematic |
| Vref codes swept (transistors) | at least 64 | 64 | codes | tt | 64 | 64 | met on the schematic |
| Vref at code 0, as a fraction of VDDQ (transistors) | at most 0.1 | 0.091954 | VDDQ | tt | 0.091953 | 0.091954 | met on the schematic |
| Vref at code 63, as a fraction of VDDQ (transistors) | at least 0.45 | 0.45402 | VDDQ | ss | 0.45402 | 0.45402 | met on the schematic |
| Vref largest step (transistors) | at most 8.7 | 7.2414 | mV | ff | 6.5519 | 7.2414 | met on the schematic |
| Vref smallest step, which also makes the codes monotonic (transistors) | at least 4.7 | 6.5516 | mV | ss | 6.5516 | 7.2414 | met on the schematic |
| Vref largest step, mismatch at the typical corner (transistors) | at most 8.7 | 7.3765 | mV | tt sample 3 | 7.1489 | 7.3765 | met on the schematic |
| Vref smallest step, mismatch at the typical corner (transistors) | at least 4.7 | 6.4348 | mV | tt sample 10 | 6.4348 | 6.6396 | met on the schematic |
| Read eye width at an estimated BER of 1e-12, 3 ps rms DQS jitter, 3 mV rms noise at the CTLE input (model) | at least 0.35 | 0.5176 | UI | ss | 0.5176 | 0.7432 | met on the schematic |
| Widening of the 1e-12 read eye by AF feedback over feedback off (model) | at least 0.05 | -0.1056 | UI | ss | -0.1056 | -0.02 | missed on the schematic |
| Read eye width at an estimated BER of 1e-12 at 1.866 Gb/s (model, stretch) | at least 0.35 | 0.4786 | UI | ss | 0.4786 | 0.6811 | met on the schematic (stretch) |
| Self-checking logic bench failures, with a case where calibration can't succeed | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Checks that the logic bench ran | at least 1 | 541 | checks | tt | 541 | 541 | met on the schematic |
| Outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Routing and DRC violations of the logic after the stock flow | at most 0 |  | violations |  |  |  | not measured |
| On-chip variation derate applied in the flow's timing | at least 5 |  | % |  |  |  | not measured |
| Worst setup slack of the logic, slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the logic, slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack of the logic, fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the logic, fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| DQ feedback delay at its shortest code, step through the channel, -40 C (transistors) | at most 0.8 | 0.60839 | UI | ss temp=-40 | 0.4995 | 0.60839 | met on the schematic |
| DQ feedback delay at its shortest code, step through the channel, 105 C (transistors) | at most 0.8 | 0.49477 | UI | tt temp=105 | 0.42236 | 0.49477 | met on the schematic |
| DQ feedback delay at its longest code, step through the channel, -40 C (transistors) | at least 1.2 | 1.8835 | UI | tt temp=-40 | 1.8835 | 2.9127 | met on the schematic |
| DQ feedback delay at its longest code, step through the channel, 105 C (transistors) | at least 1.2 | 1.3619 | UI | ff temp=105 | 1.3619 | 2.0004 | met on the schematic |
| DQ feedback delay, smallest step from one fd code to the next, rising and falling decisions apart (transistors) | at least 0 | 10.656 | ps | ff | 10.656 | 30 | met on the schematic |
| DQ feedback delay, smallest step from one fd code to the next, rising and falling decisions apart, -40 C (transistors) | at least 0 | 19.39 | ps | tt temp=-40 | 19.39 | 32.94 | met on the schematic |
| DQ feedback delay, smallest step from one fd code to the next, rising and falling decisions apart, 105 C (transistors) | at least 0 | 12.15 | ps | ff temp=105 | 12.15 | 18.51 | met on the schematic |
| DQ feedback delay, largest difference between the rising and the falling decision at any fd code (transistors) | at most 62.5 | 55.947 | ps | tt | 36.69 | 55.947 | met on the schematic |
| DQ feedback delay, largest difference between the rising and the falling decision at any fd code, -40 C (transistors) | at most 62.5 | 74.786 | ps | ss temp=-40 | 60.519 | 74.786 | missed on the schematic |
| DQ feedback delay, largest difference between the rising and the falling decision at any fd code, 105 C (transistors) | at most 62.5 | 49.04 | ps | tt temp=105 | 41.768 | 49.04 | met on the schematic |
| DQS receiver output edges over 200 ns of idle, 30 mV peak differential noise, -40 and 105 C (transistors) | at most 0 | 0 | edges | tt temp=-40 | 0 | 0 | met on the schematic |
| DQS edges of the burst after idle that the receiver output misses or adds, -40 and 105 C (transistors) | at most 0 | 0 | edges | tt temp=-40 | 0 | 0 | met on the schematic |
| DQS receiver output, largest error of a data edge against the settled delay of its direction, burst after 20 ns of idle, -40 and 105 C (transistors) | at most 35 | 5.2025 | ps | ss temp=-40 | 1.7975 | 5.2025 | met on the schematic |
| DQS receiver output, settled rise delay less settled fall delay, -40 and 105 C (transistors) | at least -30, at most 30 | 10.93 | ps | ss temp=-40 | 1.76 | 10.93 | met on the schematic |
| DQS receiver output margin to its threshold as the legs return to idle after the postamble, against the 3-sigma offset, -40 and 105 C (transistors) | at least 45 | 50.333 | mV | ss temp=105 | 50.333 | 179.59 | met on the schematic |
| AF-CTLE decision offset at 0 V common mode (DQS idle), 3 sigma about the mean over mismatch, -40 and 105 C (transistors) | at least -38.6, at most 38.6 | -60.583 | mV | ff temp=105, 3sigma of 20 samples | -60.583 | 15.299 | missed on the schematic |
| AF-CTLE decision offset at VDDQ/6 common mode (DQ), 3 sigma about the mean over mismatch, -40 and 105 C (transistors) | at least -38.6, at most 38.6 | -60.767 | mV | ff temp=105, 3sigma of 20 samples | -60.767 | 15.337 | missed on the schematic |
| AF-CTLE VOS at vs = 1 in DQ mode, DFE sign, at least the offset rows' limit, at the corner's own temperature (transistors) | at least 38.6 | 44.438 | mV | ff | 44.438 | 47.774 | met on the schematic |
| AF-CTLE VOS at vs = 1 in DQ mode, DFE sign, at least the offset rows' limit, -40 C (transistors) | at least 38.6 | 40.275 | mV | ss temp=-40 | 40.275 | 40.275 | met on the schematic |
| AF-CTLE VOS at vs = 1 in DQ mode, DFE sign, at least the offset rows' limit, 105 C (transistors) | at least 38.6 | 103.11 | mV | ff temp=105 | 103.11 | 103.11 | met on the schematic |
| AF-CTLE VOS at vs = 0, input-referred, hold sign (transistors) | at least 15, at most 45 | 20.645 | mV | ff | 20.645 | 22.542 | met on the schematic |
| AF-CTLE VOS at vs = 1, the DQ code, input-referred, hold sign (transistors) | at least 30, at most 60 | 41.456 | mV | ss | 41.456 | 42.902 | met on the schematic |
| AF-CTLE VOS at vs = 2, input-referred, hold sign (transistors) | at least 50, at most 100 | 68.447 | mV | ff | 68.447 | 69.973 | met on the schematic |
| AF-CTLE VOS at vs = 3, the DQS code, input-referred, hold sign (transistors) | at least 230, at most 400 | 238.99 | mV | ss | 238.99 | 255.57 | met on the schematic |
| AF-CTLE VOS at vs = 1 in DQ mode, positive for the DFE sign (transistors) | at least 30 | 44.438 | mV | ff | 44.438 | 47.774 | met on the schematic |
| Edges of y that the VOS ramps of the AF-CTLE read transient did not produce (transistors) | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| lvstl_drv rise delay less fall delay from din to the pad, at -40 and 105 C at each corner, within 0.05 UI (transistors) | at least -31.25, at most 31.25 | -27.156 | ps | ff temp=105 | -27.156 | 20.082 | met on the schematic |
| lvstl_drv trim room, the least of code 0 above and code 63 below 48 ohm (five pull-down units) and 96 ohm (five pull-up units), each corner at its own temperature (transistors) | at least 8 | 8.404 | % | ff | 8.404 | 26.383 | met on the schematic |
| lvstl_drv trim room, the least of code 0 above and code 63 below 48 ohm (five pull-down units) and 96 ohm (five pull-up units), -40 and 105 C (transistors) | at least 8 | 8.404 | % | ff temp=-40 | 8.404 | 28.247 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DQ feedback delay at its shortest code, drawn AF-CTLE (transistors, extracted) | at most 0.8 |  | UI |  |  |  | not measured |
| DQ feedback delay at its longest code, drawn AF-CTLE (transistors, extracted) | at least 1.2 |  | UI |  |  |  | not measured |

The lane's own figures in the same CI run, at each corner (bits compared, errors, write and
read eye in UI, margins of the sampling point in UI, the model's eye of the same bits and its
error, energy in pJ/bit with the strobe pair shared over 8 DQ, and ngspice CPU seconds per
simulated bit):

| Lane figure | tt | ss | ff |
|---|---|---|---|
| bits | 400 | 400 | 400 |
| errors | 0 | 0 | 0 |
| write_errors | 0 | 0 | 0 |
| read_errors | 0 | 0 | 0 |
| write_eye_ui | 0.6912 | 0.6808 | 0.6888 |
| write_bit0_edge | 4 | 4 | 4 |
| eye_width_ui | 0.7680 | 0.6128 | 0.8240 |
| left_margin_ui | 0.1376 | 0.0424 | 0.1976 |
| right_margin_ui | 0.6304 | 0.5704 | 0.6264 |
| model_eye_width_ui | 0.7872 | 0.6792 | 0.8312 |
| model_eye_error_pct | 2.50 | 10.84 | 0.87 |
| write_pj_per_bit | 4.8529 | 4.3171 | 5.3462 |
| read_pj_per_bit | 4.2266 | 3.7789 | 5.1287 |
| cpu_s_per_bit | 5.15 | 4.76 | 5.32 |

## The lane

The lane is the bench of the link rows (bits, errors, read eye, energy). At each corner it first
does what the model bench does (block characterisation, ZQ and read training in the Verilated
logic on the link model, without the AF-low and 1.866 Gb/s trainings that only the model
bench's rows need), and then builds the transistor deck with DQ0's trained codes and the ZQ
codes. No code comes from a file.

A write burst of 208 PRBS7 bits (104 ones, so the write energy is quoted at 50 % ones) leaves
txser with its strobe pair from a second txser, through lvstl_drv, pad_esd and the channel to
the testbench's DRAM side (400 fF and a 48 ohm ODT). The far end's sampling offset from the
strobe crossing is trained once on bits 8 to 39, and bits 40 to 199 are then compared with
10 mV of margin, with bit 0 required on the strobe edge that the timing plan gives. A read burst
of 272 PRBS7 bits comes back from the DRAM side's LVSTL output stage, after the turnaround, a
20 ns idle at 0 V differential and a toggling 2-tCK preamble. The DRAM side skews DQ against its
strobe by a draw from mt19937 with seed 1 (-18.3 ps), which training finds on the model. The
middle 240 bits are compared at the deser4 outputs, at the read latency of the timing plan and
with the fall stream exactly one sample after the rise stream. The two neighbours of DQ carry
their own PRBS as aggressors. Every block is transistors, and the testbench's sources have
50 ohm and 50 ps edges. The write burst and the read, which follows a 16-bit write of its own, run
as two decks at once, one ngspice thread each (design note "Lane: a transistor run longer than
the bench's time limit"). The lane compares 400 bits, against the 384 that the rows ask for. The lane
prints its eye beside the model's eye of the same bits and the model's error
(`model_eye_error_pct`), and the CPU seconds per simulated bit.

The logic is in rtl/ and doc/logic.rst, the link model and training in src/model and
doc/model.rst. The crossed corners (slow and cold, fast and hot at low supply,
passives against transistors) were run once outside CI; their figures are in the design notes
"Crossed corners of the leaf blocks" and those of afctle and dqs_dly.

## Layout

The DQ AF-CTLE is drawn by layout/afctle.py (`make layout`) and judged by signoff/afctle.toml, a
configuration of kind analog: no DRC error in the kit's KLayout deck or in Magic's full rules,
an LVS match of its 246 devices and 19 ports, and a planted fault (a contact left out) that LVS
catches. It covers 52,148 um2 (170.4 x 306.1 um), and Magic extracts 3,223 fF of wiring
(afctle.area_um2 and afctle.wiring_fF in the CI run above). Its feedback loop is drawn in two
facing rows around a channel of its own. On the extracted netlist the fbdelay bench's clocked
group reads fd 0 at 405 and 504 ps (rise, fall) at tt, 518 and 603 ps at ss and 298 and 416 ps
at ff, against at most 500 ps (CI run at b676927). The bench gives no figure: in the CI run
above its sweep stopped at ss because fd 1 and up lie beyond its slots, and at tt and ff
signoff's 30-minute bench time-out ended it first (design note "AF-CTLE layout").

The main configuration does not yet simulate the drawn cell. With its layout key there, every
AF-CTLE instance costs about twice the CPU, and a CI run would need about two and a half hours.
In the one such run, stopped after 83 minutes, the lane read 0.668 UI at tt and 0.487 UI at ss
against 0.55, with no bit error (design note "The drawn AF-CTLE in the lane").

![The drawn AF-CTLE](doc/plots/afctle_layout.png)

## Commands

| Command | What it does |
|---|---|
| `make test` | What CI runs: the layout, the unit tests, then `signoff run signoff/orgalow.toml` and `signoff run signoff/afctle.toml`, whole, side by side. |
| `make layout` | Draws the DQ AF-CTLE with gdstk into build/gds/afctle.gds, which signoff/afctle.toml extracts. |
| `make lane CORNER=tt` | The model bench, then the whole lane on transistors at DQ0's trained codes, at one corner (tt, ss or ff), through `signoff sim`. Prints the bits compared, the errors, the read eye beside the model's, the energy per bit and the CPU seconds per bit. |
| `make model CORNER=tt` | The model bench at one corner: block characterisation, ZQ and training in the logic, eye_width_ui, eye_1e12_ui, af_gain_ui and eye_1e12_1866_ui. |
| `make train CORNER=ff` | The model bench, then the ZQ codes and each DQ's fd, DQS delay and Vref codes. |
| `make margin CORNER=tt` | The model bench, then its margin scan, and the bathtub and training trace drawn in doc/plots (needs gnuplot). |
| `make lint`, `make synth`, `make reset` | Verilator's lint with -Wall, Yosys synthesis to sky130_fd_sc_hd, and the Icarus reset test. |

The logic bench (`signoff sim signoff/orgalow.toml logic`) closes the logic's ZQ and training
loops around the model in ten cases (doc/logic.rst), and the zq bench (`signoff sim
signoff/orgalow.toml zq --corner tt`) runs the logic's ZQ search on the transistor replicas.
`make lane-standin` runs the lane on the behavioural stand-ins in benches/standin, and
`make channel` regenerates the channel model, runs its check and redraws its loss plot (this one
needs gnuplot).

## Tools

The project needs ngspice 45 (with vlnggen for the zq bench), CMake and a C++17 compiler, Eigen,
Verilator, Yosys with read_slang, Icarus Verilog, patch, the SKY130 kit under `PDK_ROOT`, and
`signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the
specification at tt, ss and ff, and applies the planted faults of signoff/orgalow.toml to copies.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints. The plots need gnuplot,
which CI does not install.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One leaf block a file, as transistors. cells/top/ holds the slice that the decks include. |
| rtl/ | The logic in SystemVerilog, one module a file, and its synthesis script. |
| channel/ | The channel model (an RLGC ladder, generated) and its description. |
| benches/ | Block benches, the model's characterisation decks, the lane's far end and the behavioural stand-ins. |
| src/ | C++: the link model and training, the lane run, the logic and zq benches, the eye, bathtub and link measurement, the channel generator and check, the sizing tables. |
| tests/ | Unit tests, the reset test and the planted faults; tests/cases holds their inputs. |
| doc/ | Design review, logic and model documents, design notes, sizing tables and plots. |
| signoff/ | The configuration, the locked limits and the pending list. |
