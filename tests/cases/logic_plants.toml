# Plant parameter sets for the logic bench (model/plant.py).
#
# band, kvco_mhz_per_v and vdd of tt, slow and fast are the README's tuning figures (Results table, "band code
# picked at the middle tap" and "Kvco at the lock point", from the loop bench's tuning runs of the first closed
# loop, schematic). The offset of the chosen band's middle-tap frequency from 4.0 GHz is not in that table, so
# each set uses a value that keeps the band search away from a count tie and gives both signs of residual.
# range_low and range_high are the ends of the revised plan's Kvco range (95 to 240 MHz/V) at the supply ends.
# Filter values default to the loop filter's design (R1 12 kohm, C1 120 pF, R3 130 ohm) with 0.1 pF of junctions on
# the pump node, 2.3 pF of varactor and wiring on vctrl and 11 kohm from a tap to vctrl. The band step comes from
# cap_ratio 0.035 (61.5 MHz a code at 4.0 GHz) unless a set gives its own.

[plant.tt]
vdd = 1.8
band = 4
kvco_mhz_per_v = 200
offset_mhz = 25
source = "README tuning figures at tt"

[plant.slow]
vdd = 1.71
band = 5
kvco_mhz_per_v = 86
offset_mhz = -20
source = "README tuning figures at slow"

[plant.fast]
vdd = 1.89
band = 4
kvco_mhz_per_v = 183
offset_mhz = -8
source = "README tuning figures at fast"

[plant.range_low]
vdd = 1.71
band = 6
kvco_mhz_per_v = 95
offset_mhz = -25
source = "revised plan, lowest Kvco at the lock point"

[plant.range_high]
vdd = 1.89
band = 3
kvco_mhz_per_v = 240
offset_mhz = 20
source = "revised plan, highest Kvco at the lock point"

# Lock points 0.45 of a 51 MHz band step (23 MHz) from the middle tap at 130 MHz/V, the smallest Kvco at the
# lock point and the largest step of the tuning bench's ten-cell runs. The band search must keep the nearer band
# and the calibration must take the taps on the lock point's side. cap_ratio 0.0286 gives 51 MHz between codes
# 4 and 5. We use 0.45 of a step rather than a half, so that the band search's choice never rests on a count tie.

[plant.half_step_above]
vdd = 1.8
band = 5
kvco_mhz_per_v = 130
offset_mhz = -23
cap_ratio = 0.0286
source = "lock point 23 MHz above the middle tap, band step 51 MHz"

[plant.half_step_below]
vdd = 1.8
band = 4
kvco_mhz_per_v = 130
offset_mhz = 23
cap_ratio = 0.0286
source = "lock point 23 MHz below the middle tap, band step 51 MHz"

# calibrations that must end in cal_fail

[plant.dead_fb]
vdd = 1.8
band = 4
kvco_mhz_per_v = 200
offset_mhz = 25
behaviour = "dead"
source = "tt set with fb stuck low"

[plant.ignores_code]
vdd = 1.8
band = 4
kvco_mhz_per_v = 200
offset_mhz = 10
behaviour = "ignores_code"
source = "tt set whose divider free-runs near 4.0 GHz whatever the code"

[plant.out_of_range]
vdd = 1.8
band = 15
kvco_mhz_per_v = 200
offset_mhz = 150
source = "tt set shifted so that code 15 runs at 4.15 GHz at the middle tap"

[plant.no_pull_in]
vdd = 1.8
band = 4
kvco_mhz_per_v = 200
offset_mhz = 25
pump_scale = 0.0
source = "tt set with the pump's output open"

[plant.rotation_noise]
vdd = 1.8
band = 4
kvco_mhz_per_v = 200
offset_mhz = 25
rotation_noise = true
source = "tt set whose rotation detector output never settles"

# a band at the end of the bank

[plant.end_code]
vdd = 1.8
band = 0
kvco_mhz_per_v = 200
offset_mhz = -40
source = "tt set shifted so that band search ends at code 0, 40 MHz low at the middle tap"
