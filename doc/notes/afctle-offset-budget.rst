AF-CTLE offset budget
=====================

The plan gave the AF-CTLE pair a 3 sigma offset of about 15 mV. The cell of
the first lane was far from that. The offset bench (ctle_offset, 20 mismatch
samples at tt, 2026-12-20) gave a sigma of 16.2 mV at the CTLE's output zero
and 19.1 mV at the loop's decision, with +7.1 mV of systematic offset from the
comparator's single-ended mirror. That is about 57 mV at 3 sigma, more than
the DQ VOS of about 45 mV.

The bench ramps the pad difference slowly through zero and back with afen
low, first about 0 V as in the DQS idle and then about VDDQ/6 as on DQ. The
mean of the pad difference at the rising and the falling edge of y is the
decision offset (offset_mv and offset_dq_mv), and the ramp's lag drops out of
it. ctle_offset_mv is the pad difference where the output crosses zero.

Where it came from
------------------

A hand DC run of the first cell at tt, with 1 mV put on each device's gate or
1 % on each resistor, gave the input-referred offset per unit of mismatch. With
the kit's matching constants for each pair:

.. list-table::
   :header-rows: 1

   * - Pair
     - Per unit
     - Sigma of the pair
     - Input-referred sigma
   * - input pair Xm1 (PMOS W 30, L 0.25)
     - 1.0 mV/mV
     - 3.0 mV
     - 3.0 mV
   * - split tails Xt1 (PMOS W 135, L 1)
     - 6.0 mV/mV
     - 0.71 mV
     - 4.3 mV
   * - stage-2 pair Xm2 (PMOS W 48, L 0.35)
     - 3.8 mV/mV
     - 2.0 mV
     - 7.8 mV
   * - output sinks Xsa, Xsb (NMOS W 20, L 0.5)
     - 3.6 mV/mV
     - 1.5 mV
     - 5.4 mV
   * - stage-1 loads Xr1 (W 2, L 8)
     - 8.7 mV/%
     - 0.73 %
     - 6.3 mV
   * - feedback resistors Xrf (W 1, L 30)
     - 4.2 mV/%
     - 0.53 %
     - 2.2 mV

Stage 1 loses DC gain by design (it is where the equalisation happens), so
everything behind it counts about four times at the input. These add to
12.7 mV, and the rest of the 16.2 mV is oxide and mobility mismatch.

What changed
------------

The sinks went to L 2 at the same W, which lowers their gm/ID and quadruples
their area, and the stage-1 loads to W 4 L 17, four times the area at the same
resistance. The stage-2 pair stays as it is. Its gates load the TIA's input node, and
a larger pair would lower the pole there, so it was not tried.

The comparator could not grow. The CTLE's outputs are the node that sets the
peaking, and every femtofarad there shows in ctle_ac at tt:

1. Two comparators for a differential output, each pair half of an lvt W 6
   L 0.25 device, dropped the peaking from 6.0 to 4.7 dB. With halves of W 3
   L 0.18 the peaking came back, but each comparator then had 10.5 mV sigma,
   and the loop got slower (see "AF-CTLE feedback delay").
2. One lvt pair of W 10 L 0.2, 5.5 mV sigma, gave 4.95 dB of peaking and
   min_ui 0.801 at ss and 105 C.
3. A regular-Vt pair of W 6 L 0.18, 4.6 mV sigma, gave min_ui 0.822 at ss
   and 105 C in a hand run of the fbdelay deck.

The pair stays lvt W 6 L 0.18 (7.4 mV sigma). A first fix of its systematic
offset made the mirror's output device 10 % wider than the diode, which put c
at the trip of the qb inverter at zero input at one temperature only. The
comparator now works into diode loads and makes c with two mirrors (see
"AF-CTLE loop comparator"), and c's balance lies within 0.07 V of the trip of
qb's inverter at every corner.

The systematic offset of the decision comes from the same bench without
samples, ``signoff sim signoff/orgalow.toml ctle_offset --corner tt,ss,ff
--at temp=-40,27,105 --samples 0`` on the committed cell (run final_off_nom,
2026-12-21). All figures are in mV.

=======  ===========  =========  ============  ==============  =============
Corner   Temperature  offset_mv  offset_dq_mv  ctle_offset_mv  hysteresis_mv
=======  ===========  =========  ============  ==============  =============
tt       -40 C        -3.12      -3.28         -2.50           6.28
tt       27 C         0.87       0.74          -2.61           5.57
tt       105 C        5.75       5.74          -2.79           5.31
ss       -40 C        -1.49      -1.56         -3.63           11.21
ss       27 C         1.69       1.68          -3.73           8.31
ss       105 C        5.44       5.45          -3.95           7.21
ff       -40 C        -4.94      -4.78         -1.59           4.40
ff       27 C         -0.02      -0.06         -1.65           4.30
ff       105 C        5.75       5.74          -1.76           4.53
=======  ===========  =========  ============  ==============  =============

offset_mv and offset_dq_mv are the decision offsets at the two common modes,
and they agree within 0.2 mV. The CTLE output zero (ctle_offset_mv) hardly
moves with temperature. The decision offset rises by 7 to 11 mV from -40 to
105 C, because the trip of qb's inverter rises by about 0.1 V over the range
while c's balance rises by 0.02 V. The mirror-loaded comparator before it
gave +6.5 to +9.0 mV at -40 C and fell by 6.5 to 9.7 mV to 105 C.

The budget
----------

On DQ, Vref training takes out the part of the offset that the loop shares
with the samplers, but the loop applies its tap around its own threshold. We
keep 3 sigma of the decision offset, mean included and of either sign, under
the DQ VOS at vs = 1, so the tap always outweighs the loop's own offset. The
rows ctle_offset_3sigma and ctle_offset_dq_3sigma take 20 samples at ss and
ff, at -40 and 105 C, and allow -38.6 to +38.6 mV, the smallest vos_dfe_mv of
afctle_tran at those points (see "AF-CTLE offset over corners and
temperature"). The committed cell gives -36.2 to +36.9 mV there.

On DQS, the tightest moment is the return to idle after the postamble, where
the output overshoots towards the threshold with the idle noise on top.
dqs_idle prints that closest approach at the output as post_margin_mv, and it
must cover the offset. At the output 3 sigma is about 41 mV (the DC gain is
1.03 to 1.10), so the row dqs_post_margin_temps asks for at least 45 mV at
both temperature ends of every corner. Without mismatch the bench gives 104.2
mV at ss and 105 C, the smallest, so about 63 mV remain there. In the idle
itself the margin is 204 mV or more at every corner and temperature. The
locked rows' 20 samples at ss give post margins of 75.8 to 130.9 mV and idle
margins of 180.3 to 231.6 mV. These are ``signoff sim`` runs of dqs_idle on
the committed cell (run final, 2026-12-21), with the strobe's swing following
VDDQ.
