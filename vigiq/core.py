"""The core bench: I/Q error of qvco_core alone between two equal coils, with no mismatch."""

import sys

import numpy as np

from vigiq.measure import MeasureError, checked
from vigiq.qvco import PHASES, circuit, edges, period, quadrature_errors, run_bench, worst

# The bias block drives vbgn, vbgp, vcm and vbn with its own output impedance. The rest
# are the project's own loads and wiring, so that each tank sees what it sees in the product.
WIRING = ["spice/coil.spice", "spice/qvco.spice", "spice/bias.spice", "spice/clk_buffer.spice",
          "spice/div_input.spice", "spice/rotation_detect.spice", "spice/div2_cml.spice", "spice/div2_tspc.spice"]

TANKS = ("tank_i", "tank_q")
COLUMNS = [*PHASES, *TANKS]

# Loop filter seen from vctrl above its zero: R3 into R1, with C1 as a short
FILTER_R1 = "sky130_fd_pr__res_high_po_0p35 l=11.09"
FILTER_R3 = "sky130_fd_pr__res_high_po_5p73 l=1"


# Measurements

def tank_amplitude(time, value):
    """Half the peak-to-peak of a differential tank voltage."""
    time, value = checked(time, value)
    swing = float(np.ptp(value)) / 2
    if swing <= 0:
        raise MeasureError("the tank does not swing")
    return swing


def figures(data):
    """iq_error_deg, f_ghz and tank_amplitude_v from the settled waveforms, with each pair's lag error."""
    time = data["time"]
    rising, periods = [], []
    for phase in PHASES:
        up, _ = edges(time, data[phase])
        rising.append(up)
        periods.append(period(up))
    period_s = float(np.mean(periods))
    if max(periods) - min(periods) > 1e-3 * period_s:
        raise MeasureError("the four outputs run at different frequencies")
    errors = quadrature_errors(rising, period_s)

    result = {"iq_error_deg": abs(worst(errors)), "f_ghz": 1e-9 / period_s,
              "tank_amplitude_v": min(tank_amplitude(time, data[tank]) for tank in TANKS)}
    for phase, error in zip(PHASES, errors):
        result[f"lag_error_{phase}_deg"] = error
    return result


# Bench

def bench_circuit(corner, code):
    vctrl = ["* vctrl through the loop filter's R1 and R3", "v_vctrl vctrl_drive 0 dc {vdd/2}",
             f"xr1 vctrl_drive filter_in vss {FILTER_R1}", f"xr3 filter_in vctrl vss {FILTER_R3}"]
    return [*circuit(corner, code, title="core bench", vctrl=vctrl, meters=False, wires=[("filter_in", "10f")], wiring=WIRING),
            ".options method=trap"]


OUTPUTS = [*(f"let {phase} = v({phase}p) - v({phase}n)" for phase in PHASES), "let tank_i = v(ip) - v(in)",
           "let tank_q = v(qp) - v(qn)"]


def main():
    # The session's limit for one calibration and measurement, about 5 CPU minutes at fast.
    return run_bench("core", bench_circuit, OUTPUTS, COLUMNS, figures, "f_ghz", minutes=20)


if __name__ == "__main__":
    sys.exit(main())
