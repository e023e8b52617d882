ZQ bench: an open ZQ pin rang for the whole run
================================================

To show that a failed search fails the bench, we first ran it at tt with the ZQ pin open (the
240 ohm part at 1 Gohm). The run had not finished after 14.6 minutes of CPU, six times a normal
run, and was stopped (orgalow_zq by hand, 2026-12-20).

With the part gone, nothing damps the package. The 1 nH and the 0.5 pF on the pin ring against
the pad and the comparator's 0.8 pF filter capacitor, near 8.6 GHz by our estimate, and the only
loss is the replica's pull-down, about 140 ohm behind a capacitance whose reactance there is
near 18 ohm. That is a Q of about 25, and every clock edge kicks the pad through the
comparator. In 200 ns runs at tt the open pin took 380 time points a clock cycle against 46
with the part fitted, and the pad swung 5.6 mV peak to peak in the first 0.5 ns after an edge
and still 0.8 mV a nanosecond later, against 1.0 mV and 0.2 mV with the part (development runs,
2026-12-20).

The failure case is now a wrong part instead, ``orgalow_zq --zq-ohm 24``, which keeps the pin
damped. Every pull-down code leaves the pad above Vref, so the search runs to code 63 and the
loop raises zq_fail. The run at tt ended with pd 63, pu 58, zq_fail 1 and no impedance
printed, and the command exited with 1 after 2 min 58 s (2026-12-20).
