# Start-up bench: the swap decision was taken after the run

The bench runs the eight kicks in one ngspice process. Each kick sets `stop when time = ...` at the decision time, reads `q_leads`, sets the swap source with `alter` and resumes. In the first version every kick after the first printed a warning that the stop "would set breakpoint in the past" and ran straight to its end, so the reads and the swap came after the transient. All eight kicks settled with Q lagging and needed no swap, so the figure was right by luck.

The circuit keeps the previous run's time until it is reset. We now end each kick with `delete all`, `destroy all` and `reset`, and the bench checks from the saved waveforms that the swap it applied is the one the reads call for, so a swap that comes too late or not at all stops the bench.

Two smaller traps of the control language met on the way: `>` and `<` inside `let` are taken as output redirection, so the read comparisons use `gt` and `lt`, and a vector made with `let` is lost with `destroy all`, so the tank period measured at kick 0 is kept as a variable (`set tank_period = $&tank_period`).
