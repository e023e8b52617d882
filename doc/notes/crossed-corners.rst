Crossed corners of the leaf blocks
==================================

The locked corners pair the slow process with 105 C, the low supplies and high
resistors and capacitors, and the fast process with -40 C, the high supplies and
low passives. The specification's ranges (VDD 1.8 V and VDDQ 1.2 V, both 5 %,
-40 to 105 C) also allow the crossings below, so we ran each block's shortest
bench once at each of them, by hand and outside CI, on 2026-12-20. The afctle
and dqs_dly crossings are in "Crossed corners of the AF-CTLE" and "Crossed
corners of the delay line".

=====================  =======  =====  ======  ===========  ========
Crossing               Process  VDD    VDDQ    Temperature  res, cap
=====================  =======  =====  ======  ===========  ========
ss_cold                ss       1.71   1.14    -40 C        high
ff_hot_low             ff       1.71   1.14    105 C        low
ss_rc_low              ss       1.71   1.14    105 C        low
ff_rc_high             ff       1.89   1.26    -40 C        high
=====================  =======  =====  ======  ===========  ========

ss_cold is the locked ss corner at the other temperature, run as
``signoff sim signoff/orgalow.toml BENCH --corner ss --at temp=-40``. The other
three come from a temporary configuration, build/crossed.toml, which is not
committed. It is of kind models with the library and block benches of
signoff/orgalow.toml and these three rows of the table as its own corners, for
example::

    [[corner]]
    name = "ff_hot_low"
    process = "ff"
    vdd = 1.71
    temp = 105
    res = "low"
    cap = "low"
    params = {vddq = 1.14}

and each was run as ``signoff sim build/crossed.toml BENCH --corner NAME``.
signoff builds the header of every run from the kit's combined continuous models
with the named res and cap files. Mismatch runs add ``--samples 10``. Every run
was pinned to one core.

txser, deser4, sa_latch and the DRAM legs contain no kit resistor or capacitor,
so at ss_rc_low and ff_rc_high they return the figures of the locked ss and ff
corners. We ran them anyway as a check on the configuration.

txser
-----

Bench txser (80 PRBS7 bits and 32 bits of 1010 into two lvstl_drv inputs).

===========  ==========  ======  ==============  ========  ===========  ========
Crossing     Bit errors  DCD,    High / low bit, q/qb      q/qb cross   Reset to
             (of 112)    UI      ps              skew, ps  offset, mV   q low, ps
===========  ==========  ======  ==============  ========  ===========  ========
ss_cold      0           0.025   617.1 / 632.9   7.9       168          778
ff_hot_low   0           0.002   625.6 / 624.4   0.6       15           620
ss_rc_low    0           0.008   622.4 / 627.6   2.6       50           821
ff_rc_high   0           0.006   623.2 / 626.8   1.8       58           500
===========  ==========  ======  ==============  ========  ===========  ========

Every crossing is within the 0.05 UI duty-cycle limit with no bit error. ss_cold
is the worst case, at half the limit and three times the locked ss figure
(0.008 UI). Its q and qb cross 168 mV away from mid-supply. The lvstl_drv inputs
take q and qb separately, so this crossing point is not a figure of the write
path, but it shows that the cross-coupled pairs balance less well when cold.
A second run at ss_cold after the lvstl_drv change below gave the same figures.

lvstl_drv
---------

Bench lvstl (trim sweep over all 64 codes and a transient at the codes nearest
48 ohm and 96 ohm). The skew is the rise delay less the fall delay from din to
the pad.

===========  =============  ==============  =========  ==========  ==========
Crossing     Pull-down,     Pull-up,        Codes      Skew        Skew
             code 0 / 63    code 0 / 63     pd / pu    before, ps  after, ps
===========  =============  ==============  =========  ==========  ==========
ss_cold      67.9 / 40.0    136.0 / 80.1    36 / 36    76.6        19.9
ff_hot_low   58.3 / 36.4    114.2 / 70.1    21 / 17    1.9         -15.0
ss_rc_low    59.0 / 38.1    116.7 / 74.7    24 / 21    -17.1       -6.6
ff_rc_high   65.6 / 36.9    130.9 / 73.1    29 / 28    4.3         -20.0
===========  =============  ==============  =========  ==========  ==========

The trim reaches 48 ohm and 96 ohm well inside the code range at every
crossing, and the found codes give 47.9 to 48.1 ohm and 96.1 to 96.3 ohm. The
skew at ss_cold was 0.12 UI, which we mended (design note "Pad delay skew of
the LVSTL driver when slow and cold"). After the change the skew lies between
-27.6 ps (ff at 105 C) and 19.9 ps over the three locked corners, each at its
own temperature and at -40 and 105 C, and the three other crossings. The own
row driver_skew_temperature keeps the temperature ends in CI.

The driver's own pad capacitance in ODT is 186 to 216 fF at three crossings but
255 fF at ss_rc_low (207 fF at ss). No row covers it, and the lane at that
crossing was not run.

pad_esd
-------

Bench pad (AC admittance at 800 MHz and 0.2 V, leakage at 0.4 V).

===========  ===============  ==============
Crossing     Capacitance, fF  Leakage, nA
===========  ===============  ==============
ss_cold      207.0            0.0004
ff_hot_low   190.0            0.39
ss_rc_low    215.8            0.39
ff_rc_high   182.6            0.0005
===========  ===============  ==============

The capacitance stays within 9 % of 200 fF. The diode capacitance does not follow
the cap corner, so ss_rc_low gives the ss figure.

bias_gen
--------

Bench bias (four sinks into afctle-like diode loads, enable, compliance and
supply ramps).

===========  ==========  ===========  ===========  =============  =============
Crossing     Sinks, uA   Start-up,    Compliance   Off current,   Ramps 10 us /
                         ns           0.6-1.5 V    nA             100 ns, uA
===========  ==========  ===========  ===========  =============  =============
ss_cold      13.71       271          0.14 %       0.004          13.71 / 13.71
ff_hot_low   29.76       99           0.14 %       0.20           29.76 / 29.76
ss_rc_low    30.52       61           0.14 %       0.12           30.52 / 30.52
ff_rc_high   13.86       253          0.33 %       0.005          13.86 / 13.86
===========  ==========  ===========  ===========  =============  =============

The cell starts on every enable and on both supply ramps, and the sinks
regulate. The current, though, spans 13.7 to 30.5 uA against 19.5 to 20.8 uA
at the locked corners (19.9 uA at tt). A constant-gm cell holds gm, and its
current goes as 1/(mobility R^2), so it rises with temperature and with a low
resistor corner. tt alone gives 16.5 uA at -40 C and 23.6 uA at 105 C
(``--corner tt --at temp=-40,105``). The locked corners pair high resistance
with hot and low resistance with cold, which cancels most of it. No figure of
the cell limits the current, so nothing was changed in the circuit. The afctle
takes its tails and offsets from these sinks, so its own crossings must be run
with bias_gen in place.

vref_dac
--------

Bench vref (static sweep of all 64 codes, output resistance and settling). The
locked vref rows ran with it.

===========  =====  =========  =========  =============  ========  ========
Crossing     Codes  Code 0,    Code 63,   Step max /     Settling, Ladder,
                    VDDQ       VDDQ       min, mV        ns        uA
===========  =====  =========  =========  =============  ========  ========
ss_cold      64     0.0920     0.4540     6.552 / 6.552  11.3      27.8
ff_hot_low   64     0.0920     0.4540     6.552 / 6.552  7.9       34.9
ss_rc_low    64     0.0920     0.4540     6.552 / 6.552  8.9       35.2
ff_rc_high   64     0.0920     0.4540     7.241 / 7.241  10.4      30.5
===========  =====  =========  =========  =============  ========  ========

Every vref row is met at every crossing, and the settling stays under the 20 ns
of a training step. The ss_cold run also took the ten mismatch samples of the
vref mismatch rows, which gave steps from 6.11 to 7.01 mV.

sa_latch
--------

Bench sampler (threshold ramps, clock to q at 0.9, 1.0 and 1.1 V common mode,
kickback, input capacitance and aperture), with the real deser4 as load.

===========  ==========  ==========  ============  =============  ==========
Crossing     Offset,     Hysteresis, Clock to q,   Clock to q,    Aperture,
             mV          mV          10 mV, ps     100 mV, ps     ps
===========  ==========  ==========  ============  =============  ==========
ss_cold      0.00        0.5         353           283            124
ff_hot_low   0.05        0.8         251           202            108
ss_rc_low    0.05        0.6         323           255            120
ff_rc_high   0.00        0.9         246           199            104
===========  ==========  ==========  ============  =============  ==========

Clock to q stays under 400 ps, and ss_cold is the slowest case (353 ps against
323 ps at ss). Ten mismatch samples at ss_cold gave an offset sigma of 3.37 mV
(-5.05 to 6.65 mV), under the 5 mV of the architecture, and clock to q at most
357 ps.

deser4
------

Bench deser (80 PRBS7 bits through a sa_latch into deser4).

===========  ==========  ===========  ================
Crossing     Bit errors  wclk errors  Clock to q, ps
===========  ==========  ===========  ================
ss_cold      0 of 80     0            338
ff_hot_low   0 of 80     0            224
ss_rc_low    0 of 80     0            321
ff_rc_high   0 of 80     0            186
===========  ==========  ===========  ================

No bit or word-clock error at any crossing.

zq_cmp
------

Bench zqcmp (bisection of the offset at 0.35, 0.40 and 0.45 V, then 1 mV steps
about it). Sigma and the range are from ten mismatch samples at each crossing.

===========  ==========  ===========  ============  ==========  ============
Crossing     Offset,     Resolves     Clock to q,   Sigma, mV   Range, mV
             mV          1 mV         ns
===========  ==========  ===========  ============  ==========  ============
ss_cold      0.11        yes          1.20          1.02        -1.57 / 1.20
ff_hot_low   0.34        yes          0.62          0.92        -1.28 / 1.42
ss_rc_low    0.28        yes          0.77          0.93        -1.24 / 1.34
ff_rc_high   0.13        yes          0.74          0.95        -1.40 / 1.20
===========  ==========  ===========  ============  ==========  ============

Every sample resolved 1 mV at all three input levels, and the sigma stays under
2 mV.

DRAM legs of the lane testbench
-------------------------------

Bench dram_legs (DC runs of one NMOS leg of w 1).

===========  ===============  ==============  ==============
Crossing     Pull-down leg,   Pull-up leg at  Legs for 48 ohm
             ohm at VDDQ/6    VDDQ/3, mA      / VOH = VDDQ/3
===========  ===============  ==============  ==============
ss_cold      930.7            0.149           19.4 / 53.2
ff_hot_low   1067.9           0.198           22.2 / 39.9
ss_rc_low    1429.8           0.130           29.8 / 60.7
ff_rc_high   646.2            0.311           13.5 / 28.2
===========  ===============  ==============  ==============

Both targets are reached with 13 to 61 legs, inside the lane's range of 1 to
200. A lane run at a crossing would need these counts, which benches/lane-codes.txt
does not hold.
