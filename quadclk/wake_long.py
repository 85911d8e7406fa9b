# Wake-up after a long power-down
import re
import sys
from pathlib import Path

import numpy as np

from quadclk import measure, model, post
from quadclk.post import report

SERVOS = [f"{post.DUT}.xservo{k}" for k in range(4)]
HELD = ("int", "x1", "xr")
LAST = 10e-9

# end of the wake deck's transient, and the moment and length of the error window after wake
STOP = 53e-9
ERROR_AT = 20e-9
ERROR_WINDOW = 1e-9

# PD rises 1 ns into the hold run, which holds 600 ns unless the run sets down_us
PD_RISE = 1e-9
DOWN = 600e-9
HOLD_STOP = PD_RISE + DOWN
HOLD_PARAM = re.compile(r"^\.param hold_stop=601n$", re.M)

# how still each held node must be over the last 100 ns of the hold run
STILL_WINDOW = 100e-9
STILL_MOVE = 1e-3


def held_names():
    return [f"v({servo}.{node})" for servo in SERVOS for node in HELD]


def hold_deck(body, down):
    # the hold deck with its power-down set to down seconds
    if len(HOLD_PARAM.findall(body)) != 1:
        raise measure.MeasureError("the hold deck no longer sets hold_stop=601n once, on a line of its own")
    if not 100e-9 <= down <= 10e-3:
        raise measure.MeasureError(f"a power-down of {down * 1e6:g} us is outside 0.1 us to 10 ms")
    return HOLD_PARAM.sub(f".param hold_stop={PD_RISE + down:.9g}", body)


def held_conditions(path, stop=HOLD_STOP):
    # .ic lines that hold each servo node at its value at the end of the hold run,
    # once it has stopped following the diode drains
    table = measure.read_table(path, held_names(), until=stop)
    time = table["time"]
    before = time[-1] - STILL_WINDOW
    lines = []
    for name in held_names():
        value = float(table[name][-1])
        if not 0.0 < value < 3.0:
            raise measure.MeasureError(f"{path}: held {name} = {value:.4g} V is outside the supply")
        moved = abs(value - float(np.interp(before, time, table[name])))
        if moved > STILL_MOVE:
            raise measure.MeasureError(f"{path}: held {name} moved {moved * 1e3:.2f} mV over the last "
                                       f"{STILL_WINDOW * 1e9:.0f} ns, over {STILL_MOVE * 1e3:.1f} mV")
        lines.append(f".ic {name}={value:.6f}")
    return "\n".join(lines) + "\n"


def lock(path, frequency):
    # sampling-edge phase of every output, running without a power-down, over four cycles after settling
    table = measure.read_table(path, post.load_names() + ["v(inp)", "v(inn)"], until=post.quad_stop(frequency))
    time = table["time"]
    clocks = [post.differential(table, clock) for clock in post.CLOCKS]
    reference = table["v(inp)"] - table["v(inn)"]
    return measure.lock_phases(time, clocks, reference, frequency, post.SETTLE, time[-1])


def figures(path, frequency, locked):
    table = measure.read_table(path, post.load_names() + ["v(pd)", "v(inp)", "v(inn)"], until=STOP)
    time = table["time"]
    stop = time[-1]
    falls = measure.crossings(time, table["v(pd)"], 0.5 * float(np.max(table["v(pd)"])), "fall")
    if len(falls) != 1:
        raise measure.MeasureError(f"{path}: PD falls {len(falls)} times, expected once")
    pd_fall = float(falls[0])
    if stop - pd_fall < 5 * LAST:
        raise measure.MeasureError(f"{path} ends {(stop - pd_fall) * 1e9:.1f} ns after wake, "
                                   f"under {5 * LAST * 1e9:.0f} ns")
    clocks = [post.differential(table, clock) for clock in post.CLOCKS]
    reference = table["v(inp)"] - table["v(inn)"]

    # wake time against the lock, and the drift over the last cycles
    result = measure.wake_time(time, clocks, reference, frequency, pd_fall, 5.0, lock=locked)
    wake = result["wake"] if result["settled"] else stop - pd_fall
    drift = measure.edge_drift(time, clocks, reference, frequency, stop - LAST, stop)

    # error against the lock 20 ns after wake, each output and the adjacent spacings
    start = pd_fall + ERROR_AT
    errors = measure.lock_error(time, clocks, reference, frequency, locked, start, start + ERROR_WINDOW)
    return {"wake": wake, "drift": drift, "errors": errors, "spacing": measure.spacing_change(errors)}


def main():
    folder = Path(post.run_folder())
    header, netlist = post.simulation_inputs()
    frequency = post.corner_value("fin", post.DECK_FIN)

    # lock from a run that never powers down, with the wake run's step limit. The lock and wake decks'
    # own .param lines come after the header's and would override its fin, so both are set to the corner's.
    body = model.at_frequency(model.bench("wake_long_lock.sp"), frequency)
    model.simulate(folder, "lock", model.deck_text("quadclk running lock", body, header, netlist))
    locked = lock(folder / "lock.dat", frequency)
    print("lock: " + ", ".join(f"CK{90 * k} {phase:.3f} deg" for k, phase in enumerate(locked)), flush=True)

    # held values from a run into power-down, 600 ns unless the run sets down_us
    down = post.corner_value("down_us", DOWN * 1e6) * 1e-6
    body = hold_deck(model.bench("wake_long_hold.sp"), down)
    print(f"power-down of {down * 1e6:g} us", flush=True)
    model.simulate(folder, "hold", model.deck_text("quadclk held servo state", body, header, netlist))
    conditions = held_conditions(folder / "held.dat", PD_RISE + down)
    (folder / "held.ic").write_text(conditions)
    print(conditions, end="", flush=True)

    # wake from the powered-down operating point
    body = model.at_frequency(model.bench("wake_long.sp"), frequency)
    model.simulate(folder, "wake_long", model.deck_text("quadclk wake after a long power-down", body, header, netlist))
    result = figures(folder / "wake_long.dat", frequency, locked)
    print(f"error against the lock {ERROR_AT * 1e9:.0f} ns after wake: "
          + ", ".join(f"CK{90 * k} {error:+.3f} deg" for k, error in enumerate(result["errors"])), flush=True)
    report("wake_ns", result["wake"] * 1e9)
    report("late_drift_deg", result["drift"])
    report("error_20ns_deg", max(abs(error) for error in result["errors"]))
    report("spacing_change_20ns_deg", result["spacing"])


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model.ModelError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
