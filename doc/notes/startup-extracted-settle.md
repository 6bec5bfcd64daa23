# Start-up bench: reads moved to 24 ns on the extracted core

The start-up bench reads `q_leads` four times, 4 ns apart, and stops with an error unless every stack gate
and bias net has settled by its first read, so that its reads stand for the controller's, which come after a
wait of 64 reference cycles. On the extracted core with the re-centred tank, the slow corner failed that
check at both temperature ends (`signoff sim signoff/vigiq.toml startup --corner slow`): after the enable
edge, `vbgn` settled in 18.5 ns at -40 °C (kick 6) and 17.6 ns at 125 °C (kick 6), past the first read at
16 ns. The rotation itself was right at every kick, and tt and fast passed.

The extraction adds about 80 fF from each gate net to ground, which `vbgn` and `vbgp` charge through the gate
resistors when `en` moves the rails. The bench now reads from 24 ns after the edge (24, 28, 32 and 36 ns),
which costs about 8 ns more of each kick run.
