"""Plot ring frequency against tail current from the tail_sweep runs."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from athring import measure  # noqa: E402
from benches.post import sweep_runs  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "athring.sim.tail_sweep" / "spec" / "tail_sweep"
CORNERS = ["ss_100C_1v71", "tt_025C_1v80", "ff_000C_1v89"]


def main():
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        tail, frequency = [], []
        for current, path in sweep_runs(RUNS / corner).items():
            time, (positive, negative) = measure.read_wrdata(path, 2)
            edges = measure.settled_edges(time, positive - negative, -0.05, 0.05)
            tail.append(4 * current * 1e6)
            frequency.append(measure.frequency(edges) / 1e9)
        print(f"{corner}: " + " ".join(f"{f:.3f}" for f in frequency))
        axes.plot(tail, frequency, marker="o", label=corner)
    axes.set_xlabel("tail current per stage (uA)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring core, extracted, make sweep")
    axes.grid(True)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tail_sweep.png")
    print("wrote doc/tail_sweep.png")


if __name__ == "__main__":
    main()
