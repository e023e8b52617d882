AF-CTLE feedback delay
======================

The feedback delay rows need at most 0.8 UI at fd = 0 at ss and at least 1.2
UI at fd = 31 at ff. Three cuts missed before both held. The figures are from
``signoff sim`` of the fbdelay bench on the schematic unless a hand run is
named.

The earliest cut drove a separate capacitor-loaded inverter from the latch
through a TG sign mux, gated it with afen in a NOR, and injected the offset
current into the stage-1 outputs ahead of the transimpedance stage. A hand run
at tt put its loop at 710 ps, more than 1.1 UI.

The first cut that went through the bench put the capacitors straight on the
latch outputs, so the latch itself is the delay stage, and moved pol and afen
into static steering of the offset tail. It still injected at the stage-1
outputs and gave min_ui 0.93 (tt), 1.10 (ss) and 0.79 (ff), with max_ui 1.16
at ff. A hand run showed the injected current taking about 170 ps at tt to
half its step at the output, because it had to pass the transimpedance stage.

The second cut sinks the offset current from outp or outn directly, which
halves its step in about 60 ps, and gave min_ui 0.95 at ss and max_ui 1.12 at
ff. The falling input edge was about 0.15 UI slower than the rising one,
because the clear side of the latch waited one inverter longer than the set
side.

The third cut rebuilt the latch as an OAI21 against a NAND, driven by the
comparator output and one inverter, so both edges take two gates. Single NMOS
capacitor switches halved the parasitic load at fd = 0, and the unit capacitor
grew to 9.7 fF. The comparator pair and the latch pull-downs use
nfet_01v8_lvt, the only lvt devices in the cell. It gave min_ui 0.794 at ss
and max_ui 1.25 at ff, inside the limits by 4 ps at ss.

The margin came with the CTLE changes for the sampler load (see that note),
which sped up the output node. With the bias from bias_gen and the latch clear
of the later fix, min_ui is now 0.749 (ss), 0.698 (tt) and 0.587 (ff), and
max_ui 2.18 (ss), 1.74 (tt) and 1.32 (ff).
