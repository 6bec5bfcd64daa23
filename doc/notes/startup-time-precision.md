# Start-up bench: equal times in the kick tables

The CI run of commit b18db26 lost one of the six start-up runs (slow, 125 C) with "time must rise strictly". The
bench stops each kick's transient at its last read, decides the swap, and resumes. On resuming, ngspice took
steps of 1e-18 s and more for a few points, and `wrdata` printed ten significant digits, so fifteen rows of
kick 7 carried the same time, 2.9500000000e-08. The zero-crossing measure refuses a waveform whose time does
not rise, which is what it should do with a garbled table, so the run gave no value.

The deck now sets `numdgt=16` before writing its tables, which resolves steps down to about 1e-23 s at 30 ns.
The measure keeps its check.

With the change, `signoff sim signoff/vigiq.toml startup` at tt, slow and fast gave 0 reversed starts at both
temperature ends (schematic), and no kick table of the slow, 125 C case holds a repeated time.

The loop bench's transistor cycles stop and resume twice in the same way, so their table is written at full
precision too.
