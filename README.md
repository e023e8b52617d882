# Orgalow

Orgalow is the controller-side data slice of an LPDDR4-style DRAM interface on SKY130. It carries
one DQ bit and its DQS_t/DQS_c strobe pair at 1.6 Gb/s per pin, with unmatched source-synchronous
clocking and ground-terminated LVSTL signalling at VDDQ = 1.2 V, and runs its logic and receivers
from VDD = 1.8 V. The read path uses asynchronous-feedback CTLEs (AF-CTLE): on the strobe pair the
feedback holds the state through the 0 V idle, and on DQ it acts as an unclocked DFE. The blocks
are hand-written ngspice subcircuits on the kit's devices.

```
 WRITE                                                                               far end (testbench)
 d0..d7 -> txser 8:1 -1.6G-> lvstl_drv -> pad_esd ===== channel ===== 400 fF, 48 ohm ODT, receiver
 txser (1010) -q/qb-> lvstl_drv x2 -> pad_esd x2 ====== DQS_t/DQS_c ====
 READ                                                                                DRAM-side driver, VOH = VDDQ/3
 pad_esd + lvstl_drv (ODT) -> afctle (DQ vs Vref, DFE) -outp/outn-+-> sa_latch (rise) -> deser4 -+-> q0..q3
 pad_esd x2 + ODT -> afctle (DQS pair, hold) -y-> dqs_dly -clk/clkb-+-> sa_latch (fall) -> deser4 -+
 vref_dac -> Vref          bias_gen -> afctle bias          zq_cmp (ZQ calibration)
```

## Results

From the CI run of 2026-12-20 on a clean clone at commit 4f86345 (`.ci/run`, 37.6 minutes on
8 cores), whose `signoff run signoff/orgalow.toml` ended SIGNOFF OPEN. "On the schematic"
means that no layout is extracted yet. Rows not measured or missed stand in signoff/pending with
their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lane bit errors, write and read, typical corner (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Lane bits compared, write and read, typical corner (transistors) | at least 384 | 448 | bits | tt | 448 | 448 | met on the schematic |
| Lane bit errors, write and read, every corner (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Lane bits compared, write and read, every corner (transistors) | at least 384 | 448 | bits | tt | 448 | 448 | met on the schematic |
| Read eye width at the DQ sampler input, slow corner, extracted AF-CTLE (transistors) | at least 0.55 | 0.624 | UI | ss | 0.624 | 0.624 | met on the schematic |
| Read eye width at the DQ sampler input, slow corner, extracted (stretch) | at least 0.6 | 0.624 | UI | ss | 0.624 | 0.624 | met on the schematic (stretch) |
| Model against transistors on the sampler-input eye width, absolute error | at most 20 |  | % |  |  |  | not measured |
| Read energy per bit, controller supplies (transistors, stretch) | at most 2 | 3.6259 | pJ/bit | ff | 2.8874 | 3.6259 | missed on the schematic (stretch) |
| Write energy per bit, controller supplies (transistors, stretch) | at most 5 | 4.9589 | pJ/bit | ff | 4.0441 | 4.9589 | met on the schematic (stretch) |
| DQS receiver output edges over 200 ns of idle, 30 mV peak differential noise, mismatch, no trim (transistors) | at most 0 | 0 | edges | tt sample 1 | 0 | 0 | met on the schematic |
| DQS edges of the burst after idle that the receiver output misses or adds (transistors) | at most 0 | 0 | edges | tt sample 1 | 0 | 0 | met on the schematic |
| Pull-down impedance at VDDQ/3 after ZQ calibration (transistors) | at least 43.2, at most 52.8 |  | ohm |  |  |  | not measured |
| Pull-down impedance at VDDQ/3 after ZQ calibration, mismatch at the typical corner (transistors) | at least 43.2, at most 52.8 |  | ohm |  |  |  | not measured |
| DQ feedback delay at its shortest code (transistors) | at most 0.8 | 0.74683 | UI | ss | 0.5831 | 0.74683 | met on the schematic |
| DQ feedback delay at its longest code (transistors) | at least 1.2 | 1.3175 | UI | ff | 1.3175 | 2.1774 | met on the schematic |
| DQS delay largest step, slow corner (transistors) | at most 25 | 20.045 | ps | ss | 20.045 | 20.045 | met on the schematic |
| DQS delay range, fast corner (transistors) | at least 1 | 1.236 | UI | ff | 1.236 | 1.236 | met on the schematic |
| DQS delay smallest step, every corner (transistors) | at least 0 | 4.8045 | ps | ff | 4.8045 | 13.74 | met on the schematic |
| Vref codes swept (transistors) | at least 64 | 64 | codes | tt | 64 | 64 | met on the schematic |
| Vref at code 0, as a fraction of VDDQ (transistors) | at most 0.1 | 0.091954 | VDDQ | tt | 0.091953 | 0.091954 | met on the schematic |
| Vref at code 63, as a fraction of VDDQ (transistors) | at least 0.45 | 0.45402 | VDDQ | ss | 0.45402 | 0.45402 | met on the schematic |
| Vref largest step (transistors) | at most 8.7 | 7.2414 | mV | ff | 6.5519 | 7.2414 | met on the schematic |
| Vref smallest step, which also makes the codes monotonic (transistors) | at least 4.7 | 6.5516 | mV | ss | 6.5516 | 7.2414 | met on the schematic |
| Vref largest step, mismatch at the typical corner (transistors) | at most 8.7 | 7.3765 | mV | tt sample 3 | 7.1489 | 7.3765 | met on the schematic |
| Vref smallest step, mismatch at the typical corner (transistors) | at least 4.7 | 6.4348 | mV | tt sample 10 | 6.4348 | 6.6396 | met on the schematic |
| Read eye width at an estimated BER of 1e-12, 3 ps rms DQS jitter, 3 mV rms noise at the CTLE input (model) | at least 0.35 |  | UI |  |  |  | not measured |
| Widening of the 1e-12 read eye by AF feedback over feedback off (model) | at least 0.05 |  | UI |  |  |  | not measured |
| Read eye width at an estimated BER of 1e-12 at 1.866 Gb/s (model, stretch) | at least 0.35 |  | UI |  |  |  | not measured (stretch) |
| Self-checking logic bench failures, with a case where calibration can't succeed | at most 0 |  | checks |  |  |  | not measured |
| Checks that the logic bench ran | at least 1 |  | checks |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Routing and DRC violations of the logic after the stock flow | at most 0 |  | violations |  |  |  | not measured |
| On-chip variation derate applied in the flow's timing | at least 5 |  | % |  |  |  | not measured |
| Worst setup slack of the logic, slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the logic, slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack of the logic, fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the logic, fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |

The lane's own figures in the same run, at each corner (bits compared, errors, write and read
eye in UI, margins of the sampling point in UI, energy in pJ/bit with the strobe pair shared
over 8 DQ):

| Lane figure | tt | ss | ff |
|---|---|---|---|
| bits | 448 | 448 | 448 |
| errors | 0 | 0 | 0 |
| write_errors | 0 | 0 | 0 |
| read_errors | 0 | 0 | 0 |
| write_eye_ui | 0.6400 | 0.6160 | 0.7360 |
| write_bit0_edge | 4 | 4 | 4 |
| eye_width_ui | 0.6728 | 0.6240 | 0.6392 |
| left_margin_ui | 0.3424 | 0.3208 | 0.3184 |
| right_margin_ui | 0.3304 | 0.3032 | 0.3208 |
| write_pj_per_bit | 4.4974 | 4.0441 | 4.9589 |
| read_pj_per_bit | 3.0776 | 2.8874 | 3.6259 |

## The lane

The lane is the bench of the link rows (bits, errors, read eye, energy). A write burst of 176
PRBS7 bits leaves txser with its strobe pair from a second txser, through lvstl_drv, pad_esd
and the channel to the testbench's DRAM side (400 fF and a 48 ohm ODT), where the lane samples
DQ at the received strobe crossing plus an offset that it searches for, and compares the middle
160 bits. A read burst of 320 PRBS7 bits then comes back from the DRAM side's LVSTL output stage, after the
turnaround, a 20 ns idle at 0 V differential and a toggling 2-tCK preamble, and the middle 288
are compared at the deser4 outputs. The two neighbours of DQ carry their own PRBS as
aggressors. The codes are in benches/lane-codes.txt, with how each was found. Every block is
transistors; the testbench's sources have 50 ohm and 50 ps edges. The two bursts run as two
decks at once, the read after a 16-bit write of its own (design note "Lane: a transistor run
longer than the bench's time limit").

## Commands

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | Runs the whole lane on transistors at one corner (tt, ss or ff), through `signoff sim`, and prints the bits sent, the bits compared, the errors, the read eye and the energy per bit. |
| `make test` | What CI runs: the unit tests, then `signoff run signoff/orgalow.toml`, whole. |

`make lane-standin` runs the same lane on the behavioural stand-ins in benches/standin, and
`make channel` regenerates the channel model, runs its check and redraws its loss plot (this one
needs gnuplot).

## Tools

The project needs ngspice 45, CMake and a C++17 compiler, the SKY130 kit under `PDK_ROOT`, and
`signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the
specification at tt, ss and ff. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One leaf block a file, as transistors. cells/top/ holds the slice that the decks include. |
| channel/ | The channel model (an RLGC ladder, generated) and its description. |
| benches/ | Block benches, the lane's far end and codes, and the behavioural stand-ins. |
| src/ | C++: the lane run, the eye and crossing-time measurement, the channel generator and check, the sizing tables. |
| tests/ | Unit tests; tests/cases holds their inputs. |
| doc/ | Design review, design notes, sizing tables and plots. |
| signoff/ | The configuration, the locked limits and the pending list. |
