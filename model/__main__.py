"""Model bench: block runs at the corner, then the loop's bandwidth, margin and jitter."""

import math
import os
import resource
import sys
from dataclasses import replace
from functools import partial

import numpy as np

from model import bench, isf, loop, noise, rules
from model.pump_trim import RELATIVE_CURRENT
from vigiq import measure
from vigiq.spice import Corner, SimulationError

BANDWIDTH_WINDOW = (2.5e6, 4.0e6)
JITTER_LIMIT = 1.5e-12


def oscillator_noise(runs, kicks, device, coil_q, temperature):
    """Free-running phase PSD of the QVCO from the kicks and .noise at the bias points."""
    phases, (whites, flickers) = device

    # the opposite node of each tank is the kicked one half a cycle later
    sensitivity = {}
    for kicked, opposite in (("ip", "in"), ("qp", "qn")):
        kick_phases, shifts = kicks[kicked]
        sensitivity[kicked] = isf.fourier_resample(kick_phases, shifts, phases)
        sensitivity[opposite] = isf.fourier_resample(kick_phases, shifts, phases + np.pi)

    offsets = noise.offsets()
    devices = isf.oscillator_phase_psd(offsets, sensitivity, whites, flickers)
    coil = isf.coil_noise(temperature, coil_q, bench.F_TARGET, runs.coil_inductance())
    coils = sum(isf.stationary_phase_psd(offsets, sensitivity[plus] - sensitivity[minus], coil)
                for plus, minus in (("ip", "in"), ("qp", "qn")))
    return offsets, devices, coils


def figures(corner, coil_q, workers=bench.WORKERS):
    runs = bench.Runs(corner, workers)
    values = {}

    # band and loop gain, by the controller's rules
    band = runs.band_search()
    code = band.code
    curve = runs.tuning_curve(code, band.residual)
    lock, trim = curve["lock"], curve["trim"]

    # every run at the lock point at once
    nets = ("vcm", "vbgn", "vbgp")
    tasks = runs.kick_tasks(code, lock)
    tasks |= {"pfd_on": partial(runs.pump_on_time, trim, lock), **runs.pump_tasks(trim, lock)}
    tasks |= runs.sensitivity_tasks(code, lock, nets) | runs.lock_tasks(code, lock)
    tasks |= {"bias_noise": partial(runs.bias_noise, code, lock), "divider_edge": runs.divider_edge,
              "filter_ac": partial(runs.filter_values, lock), "pump_noise": partial(runs.pump_noise, trim, lock)}
    tasks |= runs.varactor_tasks(code, lock)
    found = runs.gather(tasks)

    point = runs.lock_point(found)
    base = (point["f_low"] + point["f_high"]) / 2
    network, gains, capacitance = runs.varactor_network(found, base, point["slope"])
    resistance, coupling, varactor = network["r_varactor_bias"], network["c_coupling"], network["c_varactor"]
    values |= {"band_code": code, "trim_code": trim, "calibration_delta_counts": curve["delta"],
               "kvco_mhz_per_v": point["slope"] / 1e6, "kvco_calibration_mhz_per_v": curve["chord"] / 1e6,
               "vctrl_lock_v": lock, "vctrl_capacitance_pf": capacitance * 1e12, "vctrl_fixed_pf": network["c_vctrl"] * 1e12,
               "varactor_pf": varactor * 1e12, "varactor_coupling_pf": coupling * 1e12, "varactor_bias_kohm": resistance / 1e3,
               "varactor_pole_mhz": 1 / (2 * math.pi * resistance * (coupling + varactor)) / 1e6,
               "varactor_zero_mhz": 1 / (2 * math.pi * resistance * coupling) / 1e6, "varactor_lo_kvco_mhz_per_v": gains["lo"] / 1e6, "varactor_hi_kvco_mhz_per_v": gains["hi"] / 1e6}

    # pump and filter at the chosen trim
    pump = runs.pump_currents(found, lock)
    icp = pump["lock"]
    inside = (pump["volts"] >= 0.35) & (pump["volts"] <= corner.vdd - 0.35)
    on_time, slopes = found["pfd_on"]
    elements = found["filter_ac"]
    values |= {"icp_ua": icp * 1e6, "icp_window_min_ua": float(pump["up"][inside].min()) * 1e6,
               "icp_window_max_ua": float(pump["up"][inside].max()) * 1e6,
               "pump_on_time_ps": on_time * 1e12, "r1_kohm": elements["r1"] / 1e3, "c1_pf": elements["c1"] * 1e12,
               "c2_pf": elements["c2"] * 1e12, "r3_kohm": elements["r3"] / 1e3, "c3_pf": elements["c3"] * 1e12}

    parameters = loop.LoopParameters(icp=icp, kvco=point["slope"], ratio=rules.RATIO, f_ref=rules.REF_HZ,
                                     pfd_delay=0.5 / rules.REF_HZ, **elements, **network)
    values |= {"bandwidth_mhz": loop.bandwidth_hz(parameters) / 1e6, "phase_margin_deg": loop.phase_margin_deg(parameters),
               "crossover_mhz": loop.crossover_hz(parameters) / 1e6}

    # the same loop with the 1 MHz capacitance on vctrl and no gate network, for comparison
    plain = replace(parameters, c_vctrl=capacitance, c_varactor=0.0, c_coupling=0.0, r_varactor_bias=0.0)
    values |= {"bandwidth_no_doublet_mhz": loop.bandwidth_hz(plain) / 1e6, "phase_margin_no_doublet_deg": loop.phase_margin_deg(plain)}

    # The trim makes RELATIVE_CURRENT times delta close to the target, so the target that puts this
    # part at the window's geometric centre scales with the current that the centre needs.
    centre = math.sqrt(BANDWIDTH_WINDOW[0] * BANDWIDTH_WINDOW[1])
    scale = loop.gain_scale_for_bandwidth(parameters, centre)
    values["trim_target_for_centre"] = scale * RELATIVE_CURRENT[trim] * curve["delta"]

    # runs that need the first ones: device noise at the bias points, receivers and divider
    kicks, reference, edges = runs.kicks(found)
    phases, voltages = runs.bias_points(reference, edges)
    later = {"device_noise": partial(runs.device_noise, code, lock, voltages)}
    # ref and fb receivers, one edge each a reference cycle
    for name in ("ref", "fb"):
        later[f"receiver_{name}_noise"] = partial(runs.stage_jitter, f"receiver_{name}_noise", ["xrx a y vdd vss pfd_rx"],
                                                  ("a", "xrx.m", "y"), {"middle": slopes[f"{name}_m"], "output": slopes[f"{name}_y"]})
    later["divider_noise"] = partial(runs.stage_jitter, "divider_noise", ["xdiv8 clk fb rst vdd vss div8", "v_clk clk 0 dc 0",
                                     "v_rst rst 0 dc 0"], ("xdiv8.q4", "xdiv8.fbn", "fb"), found["divider_edge"])
    found |= runs.gather(later)

    # noise of each source at the output
    offsets, devices, coils = oscillator_noise(runs, kicks, (phases, found["device_noise"]), coil_q, corner.temp)
    sources = {"qvco": noise.vco_referred(parameters, offsets, devices + coils)}

    pump_frequency, pump_psd = found["pump_noise"]
    duty = on_time * rules.REF_HZ
    sources["pump"] = noise.pump_referred(parameters, offsets, noise.gated_current_psd(pump_frequency, pump_psd, duty, offsets))

    edges = {name: found[f"receiver_{name}_noise"] for name in ("ref", "fb")} | {"divider": found["divider_noise"]}
    edge_rms = math.sqrt(sum(value**2 for value in edges.values()))
    values |= {f"edge_{name}_fs": value * 1e15 for name, value in edges.items()}
    sources["pfd"] = noise.edge_referred(parameters, offsets, np.full(offsets.size, noise.sampled_edge_psd(edge_rms, rules.REF_HZ)))

    for name in ("r1", "r3"):
        sources[name] = noise.resistor_referred(parameters, offsets, name, elements[name], corner.temp)

    for net, (frequency, spectrum) in found["bias_noise"].items():
        tuning = (found[f"sensitivity_{net}"] - base) / bench.BIAS_DELTA
        psd = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(spectrum**2)))
        sources[net] = noise.tuning_referred(parameters, offsets, tuning, psd)
        values[f"{net}_sensitivity_mhz_per_v"] = tuning / 1e6

    jitters = {name: noise.jitter_seconds(offsets, psd, bench.F_TARGET) for name, psd in sources.items()}
    total = math.sqrt(sum(value**2 for value in jitters.values()))
    values["jitter_ps"] = total * 1e12
    values |= {f"jitter_{name}_ps": value * 1e12 for name, value in jitters.items()}
    free = devices + coils
    values["qvco_free_running_dbc_hz_1mhz"] = 10 * math.log10(float(np.interp(1e6, offsets, free)) / 2)

    # The reference is ideal here. A flat reference floor L (dBc/Hz) adds jitter in proportion to
    # 10^(L/20), so we print the in-band gain and the floor that would use up the rest of the budget.
    values["reference_in_band_gain_db"] = noise.reference_floor_dbc(parameters, 10e3)
    unit = noise.jitter_seconds(offsets, 2 * parameters.ratio**2 * np.abs(loop.closed_loop(parameters, offsets)) ** 2, bench.F_TARGET)
    remaining = JITTER_LIMIT**2 - total**2
    if remaining > 0:
        values["reference_floor_max_dbc_hz"] = 10 * math.log10(remaining / unit**2)
    return values, offsets, sources, free


def write_table(path, offsets, sources, free):
    """L(f) in dBc/Hz of each source at the output, the total and the free-running QVCO."""
    columns = {name: psd for name, psd in sources.items()}
    columns["total"] = sum(sources.values())
    columns["qvco_free_running"] = free
    with open(path, "w") as handle:
        handle.write(",".join(["offset_hz", *columns]) + "\n")
        for index, offset in enumerate(offsets):
            levels = [10 * math.log10(max(psd[index] / 2, 1e-30)) for psd in columns.values()]
            handle.write(",".join([f"{offset:.6e}", *(f"{level:.3f}" for level in levels)]) + "\n")


def main():
    try:
        corner = Corner.from_environment()
        coil_q = float(os.environ.get("SIGNOFF_COIL_Q", "nan"))
        if not math.isfinite(coil_q):
            raise SimulationError("SIGNOFF_COIL_Q is not set")
        values, offsets, sources, free = figures(corner, coil_q)
        write_table(corner.folder / "phase_noise.csv", offsets, sources, free)
    except (SimulationError, measure.MeasureError, loop.ModelError, isf.IsfError, noise.NoiseError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = usage.ru_utime + usage.ru_stime + sum(resource.getrusage(resource.RUSAGE_SELF)[:2])
    print("jitter is an estimate from simulated sensitivities (charge kicks) and device noise (.noise), "
          "not a measurement of random jitter; the reference is taken as ideal")
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"model bench failed: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
