# FIFO testbench on the routed fr_trng with its SDF
from pathlib import Path

import pytest

from fickle_ring.icarus import simulate

ROOT = Path(__file__).resolve().parent.parent
BLOCK_NETLIST = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "fr_trng" / "base" / "6_final.v"
BLOCK_SDF = ROOT / "build" / "sdf"

# minimum reset width at ss, from the block guide; both rings and the sampler stand still
RESET_NS = 2.8
HELD_LOW = "ring_reset_b ref_reset_b sample_clk"
TIME_LIMIT_S = 600


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_routed_fifo_moves_every_word(tmp_path, corner):
    sdf = BLOCK_SDF / f"fr_trng_{corner}.sdf"
    for path in (BLOCK_NETLIST, sdf):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run 'make block sdf' first")
    found = simulate(BLOCK_NETLIST, "fr_trng", "fifo_bench", tmp_path, sdf=sdf, corner=corner,
                     extra_env={"FIFO_HOLD_LOW": HELD_LOW, "FIFO_RESET_NS": str(RESET_NS)},
                     seconds=TIME_LIMIT_S)
    assert found == {"fifo_words": ("pass", "")}, found
