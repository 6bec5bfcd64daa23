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

## Reads moved to 32 ns with the larger clock buffers

The clock buffers' larger input pairs load each tank with about 5 % more capacitance (note on the I/Q
error). In the CI-like run of commit 08461e1 the start-up bench then failed at slow and 125 °C, because
`vbgn` settled 24.2 ns after the edge at kick 6, 0.2 ns after the first read. The rotation was right at every
kick there too. The bench now reads from 32 ns (32, 36, 40 and 44 ns), still far inside the controller's wait
of 64 reference cycles. The rerun at slow (`signoff sim signoff/vigiq.toml startup --corner slow -j 2`) gave
no reversed start at either temperature end, with `vbgn` settled by 21.7 ns at -40 °C and 26.0 ns at 125 °C
(kick 6 at both), 221 and 217 s of CPU for the kicks.
