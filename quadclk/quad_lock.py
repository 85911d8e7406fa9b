# Skew at the servos' running lock
import sys
from pathlib import Path

import numpy as np

from quadclk import measure, model, post
from quadclk.post import report

INTEGRATORS = [f"v({post.DUT}.xservo{k}.int)" for k in range(4)]
OUTPUTS = ["ck0", "ck90", "ck180", "ck270"]

# The first run only reads each output's running mean, which is within 0.04 mV of its value at
# the end of the full run from 3.5 ns on at slow, 2 GHz (design note on the running lock).
MEAN_CYCLES = 2
FIRST_SETTLE = 2.5e-9

# first guess of d(output mean)/d(integrator) while switching, measured at slow, 2 GHz
GAIN_GUESS = -0.2

# residual output mean against each servo's own null, about 0.03 deg of sampling edge
TOLERANCE = 0.1e-3
STEPS = 4

# Largest move of an integrator in one step. A servo whose correction has run out has a running gain
# near zero, and an unbounded secant step would put its integrator far outside the supply.
LARGEST_STEP = 0.1


def names():
    columns = post.load_names() + ["v(inp)", "v(inn)"]
    columns += [f"v({output}{leg})" for output in OUTPUTS for leg in "pn"]
    return columns + INTEGRATORS


def servo_state(path, frequency, stop):
    """Each servo's own null (output differential at the operating point), its integrator at
    the operating point, and the output's running mean over the last cycles, by buffer."""
    table = measure.read_table(path, names(), until=stop)
    time = table["time"]
    start = time[-1] - MEAN_CYCLES / frequency
    null, integrator, mean = [0.0] * 4, [0.0] * 4, [0.0] * 4
    for output, buffer in zip(OUTPUTS, post.BUFFERS):
        value = post.differential(table, output)
        null[buffer] = float(value[0])
        mean[buffer] = measure.cycle_mean(time, value, start, time[-1])
        integrator[buffer] = float(table[INTEGRATORS[buffer]][0])
    return {"null": null, "integrator": integrator, "mean": mean, "table": table}


def next_levels(levels, errors, slopes):
    """Secant step of every integrator towards a zero error."""
    result = []
    for level, error, slope in zip(levels, errors, slopes):
        if slope == 0 or not np.isfinite(slope):
            raise measure.MeasureError(f"running gain {slope} cannot set an integrator")
        step = float(np.clip(-error / slope, -LARGEST_STEP, LARGEST_STEP))
        result.append(level + step)
    return result


def secant_slopes(previous, current, fallback):
    # slope of error against level from the last two steps, the old one where a level did not move
    slopes = []
    for (level0, error0), (level1, error1), old in zip(previous, current, fallback):
        step = level1 - level0
        slopes.append((error1 - error0) / step if abs(step) > 1e-7 else old)
    return slopes


def conditions(levels):
    return "".join(f".ic {name}={level:.9f}\n" for name, level in zip(INTEGRATORS, levels))


def edges(table, frequency):
    time = table["time"]
    clocks = [post.differential(table, clock) for clock in post.CLOCKS]
    reference = table["v(inp)"] - table["v(inn)"]
    figures = measure.phase_figures(time, clocks, frequency, post.SETTLE, time[-1])
    drift = measure.edge_drift(time, clocks, reference, frequency, post.SETTLE, time[-1])
    return figures, drift


def run(folder, name, header, netlist, levels, frequency, stop):
    # The deck's own .param line comes after the header's and would override its fin, so it is set to the corner's.
    (folder / "integrators.ic").write_text(conditions(levels) if levels else "* none\n")
    body = model.at_frequency(model.bench("quad_lock.sp"), frequency)
    if body.count(" stop=6e-9") != 1:
        raise measure.MeasureError("the lock deck no longer sets stop=6e-9 once, on its .param line")
    body = body.replace(" stop=6e-9", f" stop={stop:.9g}")
    model.simulate(folder, name, model.deck_text("quadclk running lock", body, header, netlist))
    (folder / "lock.dat").rename(folder / f"{name}.dat")
    return folder / f"{name}.dat"


def main():
    folder = Path(post.run_folder())
    header, netlist = post.simulation_inputs()
    frequency = post.corner_value("fin", post.DECK_FIN)
    stop = post.quad_stop(frequency)

    # running means with every servo at its static null
    first_stop = FIRST_SETTLE + MEAN_CYCLES / frequency
    first = servo_state(run(folder, "static", header, netlist, None, frequency, first_stop), frequency, first_stop)
    null = first["null"]
    levels = first["integrator"]
    errors = [mean - own for mean, own in zip(first["mean"], null)]
    print("own nulls " + ", ".join(f"{value * 1e3:+.4f}" for value in null) + " mV; running mean less null "
          + ", ".join(f"{value * 1e3:+.4f}" for value in errors) + " mV", flush=True)
    static_levels = list(levels)
    slopes = [GAIN_GUESS] * 4

    # secant steps on the integrators, each a full run
    for step in range(1, STEPS + 1):
        new_levels = next_levels(levels, errors, slopes)
        state = servo_state(run(folder, f"step{step}", header, netlist, new_levels, frequency, stop), frequency, stop)
        new_errors = [mean - own for mean, own in zip(state["mean"], null)]
        slopes = secant_slopes(zip(levels, errors), zip(new_levels, new_errors), slopes)
        levels, errors = new_levels, new_errors
        print(f"step {step}: residual " + ", ".join(f"{value * 1e3:+.4f}" for value in errors) + " mV", flush=True)
        if max(abs(error) for error in errors) <= TOLERANCE:
            break
    residual = max(abs(error) for error in errors)

    # sampling edges at the lock
    figures, drift = edges(state["table"], frequency)
    report("function_ok", figures["function_ok"])
    for pair, value in figures["spacing_deg"].items():
        report(f"spacing_{pair}_deg", value)
    report("drift_deg", drift)
    report("residual_mv", residual * 1e3)
    report("own_null_mv", max(abs(value) for value in null) * 1e3)
    report("steps", step)
    report("integrator_move_mv", max(abs(a - b) for a, b in zip(levels, static_levels)) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model.ModelError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
