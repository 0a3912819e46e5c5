import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def elements(text, name):
    """{instance: (nodes and values)} of a subcircuit, comments and continuation lines folded."""
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    lines = []
    for line in match[0].splitlines()[:-1]:
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found = {}
    for line in lines[1:]:
        words = line.split()
        found[words[0].upper()] = tuple(word.upper() for word in words[1:])
    return found


def header(text, name):
    match = re.search(rf"^\.subckt {name} (.*?)\n(?!\+)", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return match[1].replace("\n+", " ").upper().split()


def test_loop_bench_network_is_the_integrator_without_its_ota():
    circuit = (ROOT / "spice" / "active_integrator.spice").read_text()
    bench = (ROOT / "benches" / "ota_loop.sp").read_text()
    expected = elements(circuit, "active_integrator")
    ota = expected.pop("XOTA")
    assert ota[-1] == "OTA"
    assert elements(bench, "integrator_network") == expected
    used = {node for nodes in expected.values() for node in nodes}
    ports = [port for port in header(circuit, "active_integrator") if port in used]
    assert sorted(header(bench, "integrator_network")) == sorted(ports + ["SUMP", "SUMN"])


def test_a_changed_device_is_seen():
    circuit = (ROOT / "spice" / "active_integrator.spice").read_text()
    expected = elements(circuit, "active_integrator")
    changed = elements(circuit.replace("W=13.99 L=13.99 $ 400 fF unit\nXCUP4", "W=13.29 L=13.99\nXCUP4", 1),
                       "active_integrator")
    assert changed != expected
    with pytest.raises(ValueError):
        elements(circuit, "integrator_network")


# Benches replicate devices that an extracted netlist renames, and tag each copy "$ as XNAME".
REPLICA = re.compile(r"^(X\S+)\s.*?\s(sky130_fd_pr__\S+)\s(.*?)\s*\$ as (X\S+)\s*$", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\.include \.\./spice/(\S+)\.spice\s*$", re.MULTILINE)


def geometry(words):
    """Device model and its sizes, from the words of an instance line after its nodes."""
    model = next(word for word in words if word.startswith("SKY130_FD_PR__"))
    sizes = dict(word.split("=", 1) for word in words if "=" in word)
    return model, {key: float(value) for key, value in sizes.items()}


def replica_mismatches(bench):
    """Replicas of a bench whose device differs from the one it names, in the blocks it includes."""
    text = bench.read_text()
    blocks = {}
    for name in INCLUDE.findall(text):
        circuit = (ROOT / "spice" / f"{name}.spice").read_text()
        if re.search(rf"^\.subckt {name}\b", circuit, re.IGNORECASE | re.MULTILINE):
            blocks[name] = elements(circuit, name)
    found = REPLICA.findall(text)
    if not found:
        raise ValueError(f"{bench.name} has no tagged replica")
    # the replicated block is the included one that holds every name the bench tags
    names = {original.upper() for *_, original in found}
    owners = [name for name, devices in blocks.items() if names <= devices.keys()]
    if len(owners) != 1:
        raise ValueError(f"{bench.name}: {len(owners)} included blocks hold every tagged device, expected one")
    devices = blocks[owners[0]]
    wrong = []
    for instance, model, sizes, original in found:
        copy = geometry([model.upper()] + sizes.upper().split())
        if copy != geometry(list(devices[original.upper()])):
            wrong.append(instance)
    return wrong


@pytest.mark.parametrize("bench", ["gain_loop", "gain_loop_injection", "headroom_gain", "headroom_ota", "ota_loop"])
def test_bench_replicas_match_their_devices(bench):
    assert replica_mismatches(ROOT / "benches" / f"{bench}.sp") == []


def test_a_stale_replica_is_seen(tmp_path):
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches" / "headroom_gain.sp").read_text()
    stale = text.replace("W=37.76 L=2 nf=4 ad=5.4752 as=8.2128 pd=38.92 ps=58.38 $ as XMTP",
                         "W=37 L=1 nf=5 ad=6.438 as=6.438 pd=46.14 ps=46.14 $ as XMTP", 1)
    assert stale != text
    (tmp_path / "benches" / "stale.sp").write_text(stale)
    assert replica_mismatches(tmp_path / "benches" / "stale.sp") == ["XRTP"]


def test_a_replica_of_no_device_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches" / "gain_loop.sp").read_text().replace("$ as XMLP1", "$ as XMLQ9", 1)
    (tmp_path / "benches" / "missing.sp").write_text(text)
    with pytest.raises(ValueError):
        replica_mismatches(tmp_path / "benches" / "missing.sp")
