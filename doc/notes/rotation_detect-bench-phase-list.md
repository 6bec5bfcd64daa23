# rotation_detect bench: negative phases were read as subtractions

In the first run of `benches/blocks/rotation_detect_tran.spice` the cases meant as Q at +90 and +60 degrees printed 30 and 0 degrees. ngspice's `compose ... values -90 90 -60 60` reads `90 -60` as one expression, so the list shrank and shifted.

We put each negative value in parentheses, `(-90) 90 (-60) 60`, and the cases now print the phases they run. Any list of negative values in a control block needs the same care.
