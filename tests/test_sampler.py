# Sampler of fr_trng in Icarus
from pathlib import Path

import pytest

from fickle_ring.icarus import simulate
from fickle_ring.resetstate import drive_faults, input_ports

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "block" / "fr_trng" / "fr_trng.v"
TIME_LIMIT_S = 300


def run_bench(netlist, folder):
    """Simulate the netlist under the sampler bench with the models' specify delays and no
    SDF; returns (status, message)."""
    # refuse an input that the bench would leave floating
    print(f"reading the ports of {netlist.name}")
    faults = drive_faults(input_ports(netlist))
    assert not faults, "; ".join(faults)

    found = simulate(netlist, "fr_trng", "sampler_bench", folder, seconds=TIME_LIMIT_S)
    assert list(found) == ["sampler"], found
    status, message = found["sampler"]
    print(f"verdict: {status}, {message}")
    return status, message


def test_block_netlist(tmp_path):
    status, message = run_bench(NETLIST, tmp_path)
    assert status == "pass", message


@pytest.mark.parametrize("case, reason", [
    ("true_stage", "random_bit = 1 after edge 0 in reset, where ring[8] was 1"),
    ("bypass", "sampler wrong: edge"),
])
def test_broken_sampler_fails(tmp_path, broken_block, case, reason):
    status, message = run_bench(broken_block(f"block_{case}", cases="sampler"), tmp_path)
    assert status == "failure" and reason in message, message
