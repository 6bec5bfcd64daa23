# Tuning: the range sat off centre, and the lowest bands at slow limit how far the bank can grow

After the clock buffers grew, 4.0 GHz was reached only on band codes 0 to 3 at tt, and the range ran from 3.557
to 4.149 GHz. On the extracted core the seven corners and crossings topped out at 4.0989 GHz (fast with high
passives) and bottomed out at 3.6761 GHz (fast and hot), so the bands covered 3.9 to 4.1 GHz everywhere but with
no room for the coil's leads or the tank's wiring resistance, which are still estimates. We want 3 % beyond
both ends at every corner and crossing, which is a top of at least 4.223 GHz and a bottom of at most 3.783 GHz.

## What the coil and the bank can do

The coil scales every band at every corner alike, so it can centre the range but not widen it. The
crossings' extremes span 4.0989 / 3.6761 = 1.1150 against the 4.223 / 3.783 = 1.1163 that the margin needs,
so the bank must grow too. The bank's capacitors grow its span, but they also load the tank most at the
lowest bands: at fixed switches the switched-in bank's loss goes as the square of its capacitance, and the
lower inductance lowers the tank's parallel resistance as well.

We tried the choices on the tuning bench (`signoff sim`, extracted core) and on scratch copies of its deck
that run one code for 12 ns from the same kick:

| Coil | Bank capacitors | Top, fast_high_passives | Bottom, fast_hot | Code 15 at 0.35 V at slow, 7 to 8 ns |
|---|---|---|---|---|
| 1.1 nH | as before | 4.0989 GHz | 3.6761 GHz | 0.34 V peak to peak, decaying |
| 1.02 nH | 1.2 times the area | 4.2445 GHz | 3.7169 GHz | 0.17 V, the bench fails at code 14 |
| 1.02 nH | 1.1 times the area | 4.2487 GHz | 3.7646 GHz | 0.18 V, 0.22 V over the bench's last 2 ns |

The swing is the differential peak to peak. The 1.2 times bank meets both margins with 0.5 and 1.8 % to
spare, but at slow (ss, 1.71 V, 125 C, coil Q 10) codes 14 and 15 at the bottom of the vctrl window fall
under the tuning bench's 0.2 V within 8 ns of the kick, and the bench fails there. With 1.1 times the area
the margins are 0.6 % at the top and 0.5 % at the bottom (fast_hot), and the bench passes at every corner.
That is about 1 % more span than before, where the plan asked for 1.5 %; the plan's figure came from a
schematic bottom of 3.705 GHz, and the extracted core needs less.

## The design now

The coil is 1.02 nH, and the bank capacitors are 6.58, 9.25, 13.03 and 18.50 um square (91, 177, 347 and
696 fF a side), with the switches as they were. The largest capacitor is drawn 0.05 um higher so that its
plate keeps 1.34 um from the pull-down's metal3 below it. The bank's pull-downs grew to 1.5/0.5 um for the device
ratings (note on the bank pull-downs). At tt the controller's rules pick code 5, so 4.0 GHz
sits five codes from the top of the bank and ten from the bottom.

| Corner | Range | Code by the rules | Kvco at the codes that reach 4.0 GHz |
|---|---|---|---|
| tt | 3.6509 to 4.2985 GHz | 5 | 139.5 to 151.3 MHz/V |
| slow | 3.5873 to 4.3208 GHz | 5 | 144.3 to 158.5 MHz/V |
| fast | 3.6380 to 4.2773 GHz | 5 | 124.4 to 144.8 MHz/V |
| slow_cold | 3.5775 to 4.2858 GHz | 4 | 153.3 to 167.9 MHz/V |
| fast_hot | 3.7646 to 4.3401 GHz | 8 | 114.7 to 137.0 MHz/V |
| slow_low_passives | 3.7518 to 4.3486 GHz | 8 | 132.3 to 155.5 MHz/V |
| fast_high_passives | 3.5102 to 4.2487 GHz | 3 | 138.3 to 149.7 MHz/V |

These come from `signoff sim` of the tuning bench on the extracted core at each corner, before the final
CI run, whose figures are in the README. At fast_hot the rules pick code 8 with 137 MHz/V at its lock point,
well above the plan's 95 MHz/V floor. The lower inductance costs tank swing (R_p = Q ω L), about 4 % at a given
frequency, and the locking code at tt moved from 1 to 5, whose larger switched-in bank costs more.

## What is still open

At slow the lowest codes still do not hold an oscillation. From the tuning bench's kick, codes 12 to 15 decay
at the middle of the vctrl window and codes 11 to 15 at its bottom (before this change codes 13 to 15 and 12 to
15). The band search counts code 15 first, at the middle tap, so at slow it would read a dead fb. The loop
bench's band search runs from kicks of its own and does not see this. We tried, in scratch copies of the
tuning deck at slow, each lever alone and in pairs:

| Change at slow | Code 15 at the middle tap, 3 to 12 ns | Cost |
|---|---|---|
| none (bank 1.1 times) | 0.41 to 0.18 V | |
| bank switches 1.5 times wider | slower decay, about the same as 15 % more overdrive | 0.8 % of the top frequency |
| bank switches 3 times wider | 0.49 to 0.35 V at 1.2 times the bank | 3.6 % of the top frequency |
| nmos stack overdrive 1.14, 1.25 and 1.4 times | 0.47 to 0.28, 0.51 to 0.38, 0.56 to 0.50 V | 0.9, 1.5 and 2.3 mA at slow at code 5; 1.3 times costs 3.8 mA at tt |
| pmos stack overdrive 0.7, 0.85 and 1.3 times | faster decay in every case | |
| 3 times wider switches and 1.5 times the nmos overdrive | holds at 0.55 V at the bottom of the window, 1.2 times the bank | both of the above |

More nmos current pulls the tank's common mode down (the peak node voltage falls by 0.1 V at 1.4 times), so
the pmos stacks lose headroom and the gain flattens out. An n-well resistor in the nmos replica's drop would
give about 14 % more overdrive at 125 C and 4 % less at -40 C at no cost at tt, which is not enough alone. The
fix needs the stacks' balance and the tank's common mode to be reworked together, and stays open
(`startup_low_band`).
