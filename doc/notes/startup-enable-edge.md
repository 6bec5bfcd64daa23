# Start-up bench: the enable edge did not settle with parked pmos gates

The first version of the start-up bench ran the enable edge alone before the kicks, from the operating point with the bias enabled and `en` low to 240 ns after `en` rose, and compared every stack gate and bias net with the operating point that has `en` high. We ran it through `vigiq/startup.py` at tt and −40 °C, with signoff's header for that case, on the core whose pmos gates were parked at vdd while disabled and released through series nfets.

Nothing settled. At the end of the run the pmos gate nets sat at 1.57 V, 1.21 V above their enabled bias, because the four parked 8.4 pF nets shared their charge with `vbgp`, which rose from 0.36 V to 0.91 V, and the 10 µA sink on `vbgp` needs microseconds to pull them back. The nmos gate nets were 0.11 V low and `vcm` 28 mV low. The tanks did not start in 240 ns.

The core now keeps every stack gate on its bias while disabled and switches only the header and footer rails. On that core the same nets settle within 15 ns of the edge at every corner and temperature end (see the start-up results), and the oscillator starts from the edge itself, so the bench no longer needs a separate enable run. Each kick's run now starts with `en` low and raises it, and the bench prints the settling of every stack gate and bias net beside the reads.
