# Settling run: XSPICE's integrator slowed the whole circuit

The first behavioural oscillator integrated its frequency with XSPICE's `int` model. ngspice then printed
"Reducing trtol to 1 for xspice 'A' devices" and took 948 time points for 30 ns of the settling deck, against
678 without it, because the tighter truncation tolerance applies to every device. A 1.2 µs settling run did not
finish within 15 minutes at typical.

The phase is now a B-source current into a 1 nF capacitor, switched off at the operating point (`time > 0`) so
that the node starts at zero, with 1 TΩ to ground so the operating point is not singular. The starting phase is
added inside the edge function. The settling run now takes 12 to 15 minutes of CPU a corner. The 30 ns deck
that showed it was a cut-down copy of the loop bench's `settle.sp`.
