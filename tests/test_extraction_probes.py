import re

from model import bench as model_bench
from vigiq import startup
from vigiq.spice import ROOT, body

CORE = "xosc.xcore."


def core_nets():
    """Ports and inner nets of qvco_core in the schematic."""
    ports, lines = body(ROOT / "spice/qvco_core.spice", "qvco_core")
    nets = set(ports)
    for line in lines:
        words = line.split("$")[0].split()
        if words[0].lower().startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            nets.update(names[:-1])
        else:
            nets.update(words[1:3])
    return nets


def probed(vectors):
    """The core nets that v(...) vectors read, and every vector that reads a device inside the core."""
    nets, devices = set(), []
    for vector in vectors:
        match = re.fullmatch(r"v\((.+)\)", vector)
        if not match:
            if CORE in vector or vector.startswith("@"):
                devices.append(vector)
            continue
        if match[1].startswith(CORE):
            nets.add(match[1][len(CORE):])
    return nets, devices


def bench_vectors():
    startup_bench = startup.Bench.__new__(startup.Bench)
    startup_bench.sequence = True
    varactor_gates = [f"v({CORE}vg_{node}_{group})" for node in model_bench.TANK for group in model_bench.VARACTOR_GROUPS]
    return {"startup": startup_bench.vectors(),
            "model kicks": model_bench.KICK_VECTORS,
            "model bias noise": [f"v({node})" for node in model_bench.BIAS_NODES.values()],
            "model varactor transfer": varactor_gates}


def test_the_benches_read_only_nets_of_the_core():
    nets = core_nets()
    for name, vectors in bench_vectors().items():
        inner, devices = probed(vectors)
        assert not devices, f"{name} reads a device inside the core: {devices}"
        assert inner <= nets, f"{name} reads {sorted(inner - nets)}, which qvco_core does not hold"


def test_the_forced_and_shifted_nets_are_nets_of_the_core():
    nets = core_nets()
    assert set(model_bench.GATES) | set(model_bench.TANK) <= nets
    assert set(model_bench.VARACTOR_GROUPS.values()) <= nets
    assert {f"vg_{node}_{group}" for node in model_bench.TANK for group in model_bench.VARACTOR_GROUPS} <= nets


def test_probe_reader_catches_a_device_and_a_missing_net():
    inner, devices = probed([f"v({CORE}gn_ip)", f"@m.{CORE}xmfoot.msky130_fd_pr__nfet_01v8[id]", "v(ip)"])
    assert inner == {"gn_ip"} and len(devices) == 1
    assert not probed([f"v({CORE}gn_xx)"])[0] <= core_nets()
