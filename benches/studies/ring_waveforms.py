#!/usr/bin/env python3
# Ring tap waveforms at release

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build/signoff/fickle_ring/spec/ring/tt"
TAPS = {"ring_tap": "custom ring (fr_strs_1)", "ref_tap": "reference ring (sg13g2_stdcell)"}


def parse_arguments():
    parser = argparse.ArgumentParser(description="Plot both ring taps of fr_trng after release from reset.")
    parser.add_argument("--run", type=Path, default=RUN, help="folder of a ring bench run by signoff")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "ring_release.png")
    parser.add_argument("--window", type=float, default=6.0, help="ns after release shown")
    return parser.parse_args()


def simulate(run, folder):
    """Run the bench's own deck again, writing both taps as text."""
    deck = (run / "run.sp").read_text()
    if ".tran" not in deck:
        sys.exit(f"{run / 'run.sp'}: no .tran line")
    probes = " ".join(f"v({tap})" for tap in TAPS)
    control = f".save {probes}\n.control\nset num_threads=1\nrun\nwrdata taps.txt {probes}\nquit\n.endc\n"
    deck = re.sub(r"^\.end\s*$", control + ".end", deck, flags=re.M)
    (folder / "run.sp").write_text(deck)
    shutil.copy(run / "cells.spice", folder / "cells.spice")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    print(f"running ngspice in {folder}", flush=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "taps.txt").is_file():
        sys.exit(f"ngspice failed; see {folder / 'run.log'}")
    return deck


def rising_edges(time, voltage, level):
    import numpy

    below = numpy.nonzero((voltage[:-1] < level) & (voltage[1:] >= level))[0]
    share = (level - voltage[below]) / (voltage[below + 1] - voltage[below])
    return time[below] + share * (time[below + 1] - time[below])


def main():
    arguments = parse_arguments()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    import numpy

    folder = Path(tempfile.mkdtemp(prefix="fr-ring-waves-"))
    deck = simulate(arguments.run, folder)
    supply = float(re.search(r"^\.param vdd=([0-9.]+)", deck, flags=re.M).group(1))
    corner = re.search(r"^\* run at (\S+),", deck, flags=re.M).group(1)
    columns = numpy.loadtxt(folder / "taps.txt")

    # voltages after release, and each period in turn
    figure, (upper, lower) = plot.subplots(2, 1, figsize=(8, 6.5))
    release = 1.0
    for index, (tap, label) in enumerate(TAPS.items()):
        time, voltage = columns[:, 2 * index] * 1e9, columns[:, 2 * index + 1]
        shown = (time >= release - 0.5) & (time <= release + arguments.window)
        upper.plot(time[shown] - release, voltage[shown], label=label)
        edges = rising_edges(time, voltage, supply / 2)
        periods = numpy.diff(edges) * 1000
        lower.plot(numpy.arange(1, len(periods) + 1), periods, marker=".", label=label)
        print(f"{tap}: {len(edges)} rising edges, last period {periods[-1]:.1f} ps", flush=True)

    upper.set_xlabel("time after release of the resets (ns)")
    upper.set_ylabel("tap voltage (V)")
    upper.legend(loc="upper right")
    upper.grid(alpha=0.3)
    lower.axvspan(32.5, 48.5, color="grey", alpha=0.15, label="periods the bench measures")
    lower.set_xlabel("period number after release")
    lower.set_ylabel("period (ps)")
    lower.legend(loc="center right")
    lower.grid(alpha=0.3)
    figure.suptitle(f"fr_trng rings after extraction at {corner}")
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=110)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
