Kit transistors on one shared copy of their model bins
======================================================

The kit's transistors are subcircuits (sky130_fd_pr__nfet_01v8 and the like) with their model
bins inside them, 48 for nfet_01v8 and pfet_01v8. ngspice expands every instance with a private
copy of all of them, about 0.5 MB an instance. A lane deck held 2.3 GB, and six of them ran side
by side in a CI run, so the runs fought over cache and memory as much as over cores.

The command benches (lane, model, logic and zq) now write their decks with each kit transistor
as a plain MOS line on one shared copy of the bins (src/common/kit_transistors.cpp). The line
carries the subcircuit's own instance expressions, delvto with its mismatch term among them, and
the bins are the kit's own, read from the corner's models_fet.spice that the header includes.
Only one bin value follows the instance: the drain and source sheet resistance, which the kit
sets from nf and w. BSIM4 uses it only in its product with nrd and nrs, so we set it to 1 and
multiply it into nrd and nrs. A type whose bins follow the instance in anything else is left as
the kit's subcircuit. The deck benches that signoff assembles itself are not changed.

The unit cases kit_transistors.same_circuit_on_the_kit and same_circuit_without_hsa run a small
deck of every transistor type and form that the cells use both ways and require the same
operating point and edges, and kit_transistors.mismatch_draws_for_each_instance shows that two
equal shared transistors draw their own mismatch.

Figures
-------

Runs of 2026-12-21 on a machine that other jobs shared, so the pairs were run side by side and
only their ratios count:

==========================================  ==============  ==============  ====================
Deck                                         expanded         shared          result
==========================================  ==============  ==============  ====================
model fbdelay deck at tt                     149 CPU s        107 CPU s       same 13635 points, within 4 uV
                                             334 MB           36 MB
model dqs_line deck at tt                    139 CPU s        107 CPU s       identical output file
                                             229 MB           28 MB
zq bench at tt (signoff sim, one run)        180 CPU s        101 CPU s       pd 26, pu 23 in both,
                                                                              48.336 and 48.332 ohm
==========================================  ==============  ==============  ====================

``signoff sim signoff/orgalow.toml model --corner tt`` gave the same figures to the last printed
digit (eye_width_ui 0.6824, eye_1e12_ui 0.608, af_gain_ui -0.1072). ``signoff sim
signoff/orgalow.toml lane --corner ss`` on the cells of 8fd1023 carried its 400 bits with no error,
read eye 0.6344 UI (0.6360 in the CI run at 8fd1023) and model_eye_error_pct 15.01 (14.72), at
5.09 CPU seconds a simulated bit against 7.36 in that CI run, with 70 MB a lane deck and the lane
decks 27 minutes on the clock, while three other jobs of two ngspice runs each shared the machine.

Two ten-sample runs of the zq bench's mismatch row at tt drew their own codes and impedances
(48.12 and 48.47 ohm), so mismatch acts on the shared lines as on the kit's subcircuits.

The one deck that did not carry over is in the note "Model vos deck: DQ into its ESD diode".
