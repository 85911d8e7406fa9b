# Model case from a run folder
import json
import sys
from pathlib import Path

import numpy as np

from quadclk import measure, model, polyphase, post


def complex_pair(value):
    return [float(value.real), float(value.imag)]


def main(run, out, source):
    run = Path(run)
    index = int(np.argmin(abs(model.FREQUENCIES - model.MAIN)))

    # read the blocks that the run left, without simulating again
    model.simulate = lambda folder, name, text: None
    lines = (run / "cells.spice").read_text().splitlines()
    devices, capacitors = polyphase.read_core(lines)

    # the device deck ran every size of the core with the probe, in this order
    probed, _ = polyphase.read_core((run / "probed.spice").read_text().splitlines())
    types = polyphase.device_types(probed)
    print(f"reading {run}: {len(devices)} polyphase devices, {len(capacitors)} capacitors", flush=True)
    ports = model.two_ports(run / "blocks", "header.spice", types)[index]
    loads, gains = model.follower_loads(run / "blocks", "header.spice", "cells.spice", "lanes.spice")
    fits = model.buffer_delay(run / "blocks", "header.spice", "cells.spice", "lanes.spice", model.MAIN)

    # transistor spacings and CML1 amplitudes
    table = measure.read_table(run / "quad" / "quad.dat", post.load_names() + model.cml1_names(),
                               until=post.quad_stop(model.MAIN))
    clocks = [post.differential(table, clock) for clock in post.CLOCKS]
    figures = measure.phase_figures(table["time"], clocks, model.MAIN, post.SETTLE, table["time"][-1])
    amplitudes = model.cml1_amplitudes(table, model.MAIN, post.SETTLE, table["time"][-1])

    # keep only the capacitors that the nodal solve reads
    network = set(polyphase.NODES)
    case = {
        "run": source,
        "frequency": model.MAIN,
        "devices": [dict(device, size=list(device["size"])) for device in devices],
        "ports": [{"kind": kind, "size": list(size),
                   "admittance": [complex_pair(value) for value in ports[(kind, size)].ravel()]}
                  for kind, size in polyphase.device_types(devices)],
        "capacitors": [[a, b, value] for a, b, value in capacitors if a in network or b in network],
        "loads": {node: complex_pair(value) for node, value in loads[index].items()},
        "gains": {node: complex_pair(value) for node, value in gains[index].items()},
        "fits": [{"coefficients": list(map(float, fit["coefficients"])), "range": list(fit["range"]),
                  "points": [list(point) for point in fit["points"]], "residual": fit["residual"]}
                 for fit in fits],
        "transistors": {"spacing": figures["spacing_deg"], "amplitudes": amplitudes},
    }
    Path(out).write_text(json.dumps(case, indent=1) + "\n")
    print(f"wrote {out}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 tests/cases/record_model_case.py RUN_FOLDER CASE.json 'COMMAND AND COMMIT'")
    main(*sys.argv[1:4])
