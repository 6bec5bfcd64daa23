# The core bench: I/Q error of the drawn core alone

The `core` bench of `signoff/qvco_core.toml` (`python3 -m vigiq.core`) measures the quadrature error of `qvco_core` between two equal coils, with no mismatch, so that whatever error it finds comes from the drawing. signoff hands it the extracted core (or the schematic with `--schematic`). Everything around the core is the project's own schematic, included from `spice/`, and wired as at the top level.

| Net | Driven by |
|---|---|
| `vbgn`, `vbgp`, `vcm`, `vbn` | the bias block itself, so each has its real output impedance and its corner's level |
| `vctrl` | vdd/2 through the loop filter's R1 (12 kΩ) and R3 (130 Ω), the kit's resistors, with C1 taken as a short at the bench's frequencies |
| `band0` to `band3`, `en`, `swap`, `div_rst`, `en_rot` | the supply or ground through 1 kΩ |
| `vcm` to the tanks | through each coil's centre tap, as in `spice/qvco.spice` |

Each tank carries two `clk_buffer` copies and one `div_input`, as in the product. The buffers drive about 100 fF a side (a 6.8 µm cap_mim_m3_1). The I receiver drives `div2_cml`, then `div2_tspc`, and the clock input of `rotation_detect`; the Q receiver drives the detector's data input. The top level's wire estimates are kept on the nets outside the core. The band code is the one that `vigiq/qvco.py` picks near 4.0 GHz at each corner (4 at tt and fast, 5 at slow).

The oscillator is started and measured exactly as in the qvco bench: the same kicks into the designed rotation, the same 15 ns run at a 1.25 ps step, and the same measurement from 7 ns on, with the functions of `vigiq/qvco.py`.

| Figure | Meaning |
|---|---|
| `iq_error_deg` | largest magnitude of the four lag errors, the row's figure (at most 0.5°) |
| `lag_error_clk0_deg` and the other three | mean delay from each buffer output's rising crossing to the next phase's, less a quarter period |
| `f_ghz` | mean frequency of the four outputs |
| `tank_amplitude_v` | half the peak-to-peak of the differential tank voltage, smaller tank |

## Results

| Run | Corner | Netlist | I/Q error | Frequency | Tank amplitude |
|---|---|---|---|---|---|
| `signoff sim signoff/qvco_core.toml core --schematic --corner tt` | tt | schematic, 1.5 nH coil | 0.061° | 4.066 GHz | 0.949 V |
| same, `--corner slow` | slow | schematic, 1.5 nH coil | 0.059° | 4.080 GHz | 0.721 V |
| same, `--corner fast` | fast | schematic, 1.5 nH coil | 0.040° | 4.034 GHz | 1.156 V |
| `signoff sim signoff/qvco_core.toml core --corner tt` | tt | first drawing, 1.5 nH coil | 3.61° | 3.662 GHz | 0.809 V |
| CI run of commit bf2c862 (`signoff run signoff/qvco_core.toml`) | tt | final drawing, re-centred tank | 0.067° | 4.054 GHz | 0.858 V |
| same run | slow | final drawing, re-centred tank | 0.108° | 4.035 GHz | 0.611 V |
| same run | fast | final drawing, re-centred tank | 0.021° | 4.045 GHz | 1.072 V |

The first drawing missed the row at every corner (3.61, 0.86 and 5.17° at tt, slow and fast), through the
order of the gate buses (note on the gate bus coupling), and ran about 10 % slow (note on the extracted core's
frequency). In the same CI run, the fault run of `signoff/qvco_core.toml` plants `layout_ip_port_detour` and reads 1.11 to 1.89° over the three corners
(1.89° at tt).

The schematic is symmetric, so its 0.04 to 0.06° is the floor of the bench. The lag errors alternate in sign,
which is a real offset between the tanks rather than noise. Tracking the tank crossings cycle by cycle at tt
shows part of it as what is left of the start (0.077° at 7 ns, 0.043° by 10 ns). The remaining 0.04° was not
traced further.

## Sensitivity

We checked that the bench sees a small asymmetry by adding a capacitor inside a scratch copy of `spice/qvco_core.spice` and running the bench on the schematic at tt.

| Added capacitance | I/Q error | Lag errors |
|---|---|---|
| none | 0.061° | +0.06, −0.06, +0.06, −0.06° |
| 8.4 fF from `ip` to `vss` | 1.53° | −1.20, +1.44, −1.53, +1.30° |
| 8.4 fF on both `ip` and `in` | 2.78° | −2.78, +2.78, −2.78, +2.78° |

8.4 fF is 0.4 % of a tank node's 2.1 pF. On one node alone it also moves the I buffers' crossings by unequal amounts on their rising and falling edges, which is why the four lag errors differ there.

## Time step

A 2.5 ps step halves the CPU time but moves the figures more than it did on the qvco bench. On the extracted core at fast it gave 5.45° against 5.60° (113 against 201 s, fingers not merged), and on the schematic at tt 0.067° against 0.061°, with the frequency 0.17 % higher. We kept the qvco bench's 1.25 ps, so that the two benches agree. The core bench still takes the qvco bench's step, which is now 4 ps (note on the qvco bench, section on the step check).
