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
