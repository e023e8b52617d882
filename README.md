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

RESULTS_TABLE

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
