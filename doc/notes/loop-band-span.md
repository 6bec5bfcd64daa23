# Loop bench: band search stopped on the span check

Band search follows the controller's rules (counts of 256 reference cycles at the middle tap, codes 0 and 15
first, then successive approximation and the neighbour check). At the slow corner the oscillator of the tree
at 22:14 ran at 4.244 GHz at code 0 and 3.673 GHz at code 15 (16 ns tuning runs, schematic), 272 and 235
counts. The span of 37 counts was below the 40 that the rules asked for, so the controller would have stopped
with `cal_fail`, and the bench stopped with "band search ended 'frozen'". In the loop bench runs at 22:50
(schematic) the span was 30 counts at tt, 32 at slow and 27 at fast.

The cause was the rule, not the oscillator. The bar of 40 counts came from the first bank, whose band step was
about 60 MHz. The two-group varactor needed the bank cut to 0.6 of its area, so the step is now about 37 MHz
and codes 0 and 15 lie about 30 counts apart. The check only has to tell a frozen oscillator (no span at all)
from a working one, so the bar is now 16 counts, half the resized bank's span, in `model/rules.py` and in
`rtl/vigiq_band_search.sv` alike. A bench-side fallback that closed the loop after a failed band search was
removed with it, and the loop bench now stops on every failed band search, as the controller would.
