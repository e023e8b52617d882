Model: the strobe never toggled at the new hold offset
======================================================

**What failed.** After the AF-CTLE repairs, training in the logic on the model flagged all
eight DQ at tt, with no passing DQS delay or Vref code (lane bench at tt, 2026-12-20). The
vos deck had first stopped with "vos at vs code 3, hold up: no crossing found", because its
ramps reached 250 mV and the strobe code now holds near 265 mV at the input (264.8 and
-260.8 mV at tt).

**Cause.** The model toggled the strobe receiver when the pad difference passed
``vos_hold``, the offset that slow ramps measure at DC. The strobe's swing at the pad at
800 MHz is smaller than 265 mV, so the model's strobe never switched, while the transistors'
receiver does switch through the CTLE's peaking (dqs_front at tt finds all 11 edges).

**Fix.** The vos deck ramps the strobe code to 450 mV at the same 5 mV/ns. The model sums
the strobe legs through the fitted CTLE as well as at the pads, compares the output with the
hold offset times the DC gain, and keeps timing each edge from the pad's zero crossing, as
dqs_front measures the delay. On the characterisation of the same tt run
(``orgalow_model --judge-only``) training then gave DQ0 dqs_delay 39, Vref 6 and fd 1, with
eye_1e12_ui 0.6312 and af_gain_ui -0.0720.
