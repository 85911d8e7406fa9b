# Skew variance by stage
import sys
from pathlib import Path

import numpy as np

from quadclk import measure

# buffer behind each load, and its output pins
BUFFERS = [0, 3, 2, 1]
PHASES = [0, 90, 180, 270]
NODES = ("polyphase", "follower", "cml1", "middle", "output")
SETTLE = 4e-9


def waves(table, dut, load):
    buffer = BUFFERS[load]
    other = (buffer + 2) % 4
    return {
        "polyphase": table[f"v({dut}.p{buffer})"] - table[f"v({dut}.p{other})"],
        "follower": table[f"v({dut}.e{buffer})"] - table[f"v({dut}.e{other})"],
        "cml1": table[f"v({dut}.a{buffer}p)"] - table[f"v({dut}.a{buffer}n)"],
        "middle": table[f"v({dut}.b{buffer}p)"] - table[f"v({dut}.b{buffer}n)"],
        "output": table[f"v(ld{load}p)"] - table[f"v(ld{load}n)"],
    }


def edge_times(folder, dut):
    # times of the last sampling edge at every node of every buffer
    names = []
    for buffer in range(4):
        names += [f"v({dut}.p{buffer})", f"v({dut}.e{buffer})"]
        names += [f"v({dut}.{stage}{buffer}{leg})" for stage in "ab" for leg in "pn"]
    names += [f"v(ld{load}{leg})" for load in range(4) for leg in "pn"]
    table = measure.read_table(folder / "quad.dat", names)
    time = table["time"]
    times = np.zeros((4, len(NODES) + 1))
    for load in range(4):
        signals = waves(table, dut, load)
        last = measure.crossings(time, signals["output"], 0.0, "fall")[-1]
        rises = measure.crossings(time, signals["output"], 0.0, "rise")
        times[load, -1] = rises[rises < last][-1]
        for j, node in enumerate(NODES):
            edges = measure.crossings(time, signals[node], 0.0, "fall")
            edges = edges[(edges > SETTLE) & (edges <= last)]
            if not len(edges):
                raise measure.MeasureError(f"{folder}: no {node} edge of load {load}")
            times[load, j] = edges[-1]
    return times


def main(argv):
    if len(argv) != 3:
        print("usage: python3 doc/skew_split.py RUN_FOLDER DUT_PREFIX", file=sys.stderr)
        return 2
    root = Path(argv[1])
    dut = argv[2]
    nominal = edge_times(next(root.glob("*fin_2000000000.0")), dut)
    samples = sorted(root.glob("*fin_2000000000.0_sample_*"))
    print(f"reading {len(samples)} samples under {root}", flush=True)
    deviation = np.array([edge_times(folder, dut) - nominal for folder in samples])

    # spacing deviation of each adjacent pair, at each node, in degrees
    degrees = 360 * 2e9
    spacing = (np.roll(deviation, -1, axis=1) - deviation)[:, :, :] * degrees
    print("sigma of the adjacent spacing measured at each node, deg")
    for j, node in enumerate(NODES):
        print(f"  {node:10s} " + " ".join(f"{np.std(spacing[:, pair, j], ddof=1):.3f}" for pair in range(4)))

    # The static part moves the rising and falling edges apart, the delay-like part moves them together.
    output = spacing[:, :, len(NODES) - 1]
    rising = spacing[:, :, len(NODES)]
    static = np.mean(np.var((output - rising) / 2, axis=0, ddof=1) / np.var(output, axis=0, ddof=1))
    print(f"static share of the output spacing variance {static:.1%}, delay-like {1 - static:.1%} less their covariance")

    # share of the output variance that each stage adds, averaged over the pairs
    print("stage terms as a share of the output spacing variance")
    total = np.var(output, axis=0, ddof=1)
    previous = np.zeros_like(spacing[:, :, 0])
    shares = {}
    for j, node in enumerate(NODES):
        term = spacing[:, :, j] - previous
        shares[node] = np.mean(np.var(term, axis=0, ddof=1) / total)
        previous = spacing[:, :, j]
    for node, share in shares.items():
        print(f"  {node:10s} {share:7.1%}")
    print(f"  {'covariance':10s} {1 - sum(shares.values()):7.1%}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
