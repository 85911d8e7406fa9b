# Jitter by noise generator
import re
import sys
from pathlib import Path

import numpy as np

from quadclk import post

LOADS = ("CK0", "CK90", "CK180", "CK270")
MODELS = ("qnpn13g2", "nsg13_hv_nmos", "nsg13_hv_pmos", "nsg13_lv_nmos", "nsg13_lv_pmos", "nr1")


def device_and_kind(name):
    # split a generator name into its instance path and its own label
    path = name.split(".")[1:]
    if len(path) < 2:
        return name, ""
    inner = path[-1]
    for model in MODELS:
        if inner.startswith(model + "_"):
            inner = inner[len(model) + 1:]
            break
    return ".".join(path[:-1]), inner


def role(device, buffer):
    # name the block and device group of an instance, without buffer digits or unit indices
    plain = re.sub(r"\[\d+\]", "", device)
    parts = plain.split(".")
    if parts[:2] == ["xdut", "xloops"]:
        parts = parts[2:]
    if parts[:1] == ["xcore"]:
        parts = parts[1:]
    if not parts:
        return device
    if parts[0] == "xppf":
        unit = parts[1] if len(parts) > 1 else ""
        stage = re.match(r"^x([rc])(\d)\d$", unit)
        return f"polyphase {stage.group(1).upper()} stage {stage.group(2)}" if stage else f"polyphase {unit[1:]}"
    block = re.match(r"^x([a-z]+?)(\d)$", parts[0])
    if block:
        name, index = block.groups()
        inside = parts[1][1:] if len(parts) > 1 else ""
        if name == "in":
            if inside in ("qf", "mf", "mh"):
                side = "own" if int(index) == buffer else "partner" if int(index) == (buffer + 2) % 4 else "other"
                return f"follower {inside.upper()} ({side})"
            if int(index) != buffer:
                return f"other CML1 {inside.upper()}"
            return f"CML1 {inside.upper()}"
        owner = "own" if int(index) == buffer else "other"
        return f"{name} {inside.upper()} ({owner})"
    return plain


def contributions(folder, load):
    # weigh each generator by the slope of the stage that counts it, for one output
    folder = Path(folder)
    buffer = post.BUFFERS[load]
    table = post.jitter_table(folder, post.DECK_FIN)
    time = table["time"]
    core = post.core_devices(folder / "cells.spice")
    runs = post.stage_runs(folder, table, buffer, load)
    rows = []
    for stage, (generators, wave) in runs.items():
        slope = post.crossing_slope(time, wave, stage)
        for name, value in generators:
            if post.stage_of(name, buffer, load, core) != stage:
                continue
            device, kind = device_and_kind(name)
            rows.append((stage, device, kind, (value / slope * 1e15) ** 2))
    return rows


def table(title, sums, total, count):
    print(f"\n{title}")
    print("| Group | fs rms | Share of fs^2 |")
    print("|---|---|---|")
    for key, power in sorted(sums.items(), key=lambda item: -item[1])[:count]:
        print(f"| {key} | {np.sqrt(power):.1f} | {power / total:.1%} |")


def main(argv):
    if len(argv) < 2:
        print("usage: python3 doc/jitter_rank.py RUN_FOLDER [LOAD] [ROWS]", file=sys.stderr)
        return 2
    load = int(argv[2]) if len(argv) > 2 else 0
    count = int(argv[3]) if len(argv) > 3 else 25
    buffer = post.BUFFERS[load]
    print(f"reading the noise files of {argv[1]}", flush=True)
    rows = contributions(argv[1], load)
    total = sum(row[3] for row in rows)
    print(f"{LOADS[load]} from buffer {buffer}: {np.sqrt(total):.1f} fs from {len(rows)} generators")

    # sum by stage, device group, generator and device
    by_stage, by_role, by_kind, by_device = {}, {}, {}, {}
    for stage, device, kind, power in rows:
        group = role(device, buffer)
        by_stage[stage] = by_stage.get(stage, 0.0) + power
        by_role[group] = by_role.get(group, 0.0) + power
        by_kind[f"{group}: {kind}"] = by_kind.get(f"{group}: {kind}", 0.0) + power
        by_device[device] = by_device.get(device, 0.0) + power
    table("Stages", by_stage, total, count)
    table("Device groups", by_role, total, count)
    table("Device groups by generator", by_kind, total, count)
    table("Devices", by_device, total, count)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
