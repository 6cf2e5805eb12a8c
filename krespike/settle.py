import sys
from pathlib import Path

import numpy as np

from krespike import measure, post
from krespike.measure import MeasureError
from krespike.post import PostError

SETTLE_HOLD_S = 320e-6          # eight frames of the sequencer
HOLD_TOLERANCE = 0.05           # relative, on the length of a settle pulse
RISE_DELAY_S = 20e-6            # settle rises at most this far from the step's end or the gain edge
LEVEL_AFTER_S = 1.0             # out's level is read this long after the step's end or the gain edge
NEAR_BUDGET = 0.8               # least offset before a gain edge, as a share of the offset budget
STEP_FLOOR_V = 10e-3            # a site record under this has no step


# RECORDS

def record(path, names):
    """Time and the named vectors of a transient raw file, checked for finite, increasing samples."""
    plot = post.plot_holding(path, "time")
    time = np.real(post.vector(plot, "time", path))
    vectors = {}
    for name in names:
        values = np.real(post.vector(plot, name, path))
        try:
            _, values = measure.samples(time, values, "time")
        except MeasureError as error:
            raise PostError(f"{path}: {error}") from error
        vectors[name] = values
    return time, vectors


def at(time, values, moment):
    return float(np.interp(moment, time, values))


def inside_from(time, deviation, bound, start, stop, path, where):
    """Time after start at which |deviation| last comes inside bound and stays there up to stop.

    None when it never leaves the bound in that span."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise PostError(f"{path}: fewer than 2 points from {start:.6g} s to {stop:.6g} s {where}")
    time, deviation = time[window], deviation[window]
    outside = np.flatnonzero(np.abs(deviation) > bound)
    if not len(outside):
        return None
    last = outside[-1]
    if last == len(deviation) - 1:
        raise PostError(f"{path}: out is {1e3 * deviation[last]:.4g} mV from vref at {time[last]:.6g} s, "
                        f"outside its offset budget of {1e3 * bound:.4g} mV, at the end of the span {where}")
    target = np.sign(deviation[last]) * bound
    fraction = (target - deviation[last]) / (deviation[last + 1] - deviation[last])
    return float(time[last] + fraction * (time[last + 1] - time[last])) - start


def recovery_10mv(time, output, start, path, where):
    """Time after start until out stays within 10 mV of its level LEVEL_AFTER_S after start."""
    stop = start + LEVEL_AFTER_S
    if time[-1] < stop:
        raise PostError(f"{path}: the record ends at {time[-1]:.6g} s, before out's level {LEVEL_AFTER_S:g} s "
                        f"after {start:.6g} s {where}")
    window = (time >= start) & (time <= stop)
    span = np.concatenate([time[window], [stop]])
    values = np.concatenate([output[window], [at(time, output, stop)]])
    level = values[-1]
    return post.settle_time(span, values - level, post.SETTLE_BAND_V, path, where) - start, level


def pulse(time, values, supply, start, stop, path, name):
    """Rise and fall of the one logic pulse of values between start and stop."""
    window = (time >= start) & (time <= stop)
    edges = post.logic_edges(time[window], values[window], supply / 2, path, name)
    (first, first_direction), (second, _) = edges
    if first_direction != "rising":
        raise PostError(f"{path}: {name} falls at {first:.6g} s before it rises, between {start:.6g} and {stop:.6g} s")
    return first, second


def check_pulse(rise, fall, reference, path, name, where):
    """A settle pulse must start at its reference and last SETTLE_HOLD_S."""
    if not abs(rise - reference) <= RISE_DELAY_S:
        raise PostError(f"{path}: {name} rises at {rise:.9g} s, not within {RISE_DELAY_S * 1e6:g} us "
                        f"of {reference:.9g} s {where}")
    length = fall - rise
    if abs(length - SETTLE_HOLD_S) > HOLD_TOLERANCE * SETTLE_HOLD_S:
        raise PostError(f"{path}: {name} is high for {length * 1e6:.4g} us {where}, "
                        f"not {SETTLE_HOLD_S * 1e6:g} us")


def check_low(values, supply, path, name):
    if np.max(values) > supply / 2:
        raise PostError(f"{path}: {name} reaches {np.max(values):.4g} V in the run that holds it low")


# ARTEFACT RECOVERY

def step_end(time, site, path):
    """End of the site step of either sign, where it returns through half its height."""
    height = float(site[np.argmax(np.abs(site))])
    if abs(height) < STEP_FLOOR_V:
        raise PostError(f"{path}: v(site) peaks at {1e3 * height:.4g} mV, so the bench applied no step")
    edges = post.logic_edges(time, np.sign(height) * site, abs(height) / 2, path, "v(site)")
    (start, direction), (end, _) = edges
    if direction != "rising":
        raise PostError(f"{path}: v(site) returns at {start:.6g} s before it steps")
    return end


def settle_recovery(folder, log):
    """Return of out into its offset budget after a site step, with settle and without it."""
    log_path = folder / "run.log"
    supply = post.log_figure(log, "op_vdd_v", log_path)
    budget = post.offset_budget_mv(supply) * 1e-3
    names = ("v(out)", "v(vref)", "v(site)", "v(settle)")

    figures = {}
    for run in ("settle", "plain"):
        path = folder / ("settle_recovery.raw" if run == "settle" else "settle_recovery_plain.raw")
        time, vectors = record(path, names)
        output = vectors["v(out)"] - vectors["v(vref)"]
        end = step_end(time, vectors["v(site)"], path)
        where = f"after the step's end at {end:.6g} s"
        if run == "settle":
            rise, fall = pulse(time, vectors["v(settle)"], supply, time[0], time[-1], path, "v(settle)")
            check_pulse(rise, fall, end, path, "v(settle)", where)
        else:
            check_low(vectors["v(settle)"], supply, path, "v(settle)")

        entry = inside_from(time, output, budget, end, time[-1], path, where)
        if entry is None:
            raise PostError(f"{path}: out never leaves its offset budget of {1e3 * budget:.4g} mV {where}, "
                            f"so the step had no effect")
        recovery, level = recovery_10mv(time, output, end, path, where)
        if run == "settle":
            figures["settle_recovery_ms"] = 1e3 * entry
            figures["recovery_level_mv"] = 1e3 * level
        else:
            figures["settle_recovery_plain_ms"] = 1e3 * entry
        figures[f"recovery_10mv_{run}_ms"] = 1e3 * recovery
    figures["offset_budget_mv"] = 1e3 * budget
    return figures


# GAIN CHANGE WITH SETTLE_INN

def gain_change_settle(folder, log):
    """Return of out into its offset budget after each gain edge, with settle_inn and without it."""
    log_path = folder / "run.log"
    supply = post.log_figure(log, "op_vdd_v", log_path)
    budget = post.offset_budget_mv(supply) * 1e-3
    names = ("v(out)", "v(vref)", "v(xbench.gain_low)", "v(settle_inn)")

    figures = {}
    entries = []
    for run in ("settle", "plain"):
        path = folder / ("gain_change_settle.raw" if run == "settle" else "gain_change_settle_plain.raw")
        time, vectors = record(path, names)
        output = vectors["v(out)"] - vectors["v(vref)"]
        edges = post.logic_edges(time, vectors["v(xbench.gain_low)"], supply / 2, path, "v(xbench.gain_low)")
        if edges[0][0] - post.LEVEL_GUARD_S < time[0]:
            raise PostError(f"{path}: the record starts less than {post.LEVEL_GUARD_S:g} s before the first edge")
        if run == "plain":
            check_low(vectors["v(settle_inn)"], supply, path, "v(settle_inn)")

        for index, (edge, direction) in enumerate(edges):
            setting = post.SETTING_ENTERED[direction]
            where = f"after the edge to {setting[:2]} dB at {edge:.6g} s"
            end = (edges[index + 1][0] if index + 1 < len(edges) else time[-1]) - post.LEVEL_GUARD_S

            # The case must start near the budget, or it would say nothing about the hard one
            before = at(time, output, edge - post.LEVEL_GUARD_S)
            if abs(before) < NEAR_BUDGET * budget:
                raise PostError(f"{path}: out starts {1e3 * before:.4g} mV from vref before the edge to "
                                f"{setting[:2]} dB, under {100 * NEAR_BUDGET:g} % of its offset budget "
                                f"({1e3 * budget:.4g} mV)")
            if run == "settle":
                rise, fall = pulse(time, vectors["v(settle_inn)"], supply, edge - post.LEVEL_GUARD_S, end,
                                   path, "v(settle_inn)")
                check_pulse(rise, fall, edge, path, "v(settle_inn)", where)

            if end < edge + LEVEL_AFTER_S:
                raise PostError(f"{path}: the wait {where} ends before out's level {LEVEL_AFTER_S:g} s later")
            entry = inside_from(time, output, budget, edge, end, path, where) or 0.0
            recovery, _ = recovery_10mv(time, output, edge, path, where)
            if run == "settle":
                entries.append(entry)
                figures[f"to_{setting}_offset_before_mv"] = 1e3 * before
                figures[f"to_{setting}_settle_ms"] = 1e3 * entry
            else:
                figures[f"to_{setting}_plain_ms"] = 1e3 * entry
            figures[f"to_{setting}_recovery_10mv_{run}_ms"] = 1e3 * recovery
    figures["gain_change_settle_ms"] = 1e3 * measure.worst(entries, "max")
    figures["offset_budget_mv"] = 1e3 * budget
    return figures


# MAIN

BENCHES = {"settle_recovery": settle_recovery, "gain_change_settle": gain_change_settle}


def figures(bench, folder):
    """Figures of one run folder, after its log and operating point have been checked."""
    if bench not in BENCHES:
        raise PostError(f"unknown bench '{bench}' (known: {', '.join(sorted(BENCHES))})")
    folder = Path(folder)
    log_path = folder / "run.log"
    try:
        log = log_path.read_text(errors="replace")
    except OSError as error:
        raise PostError(f"{log_path}: cannot be read ({error.strerror or error})") from error
    measure.check_log(log, str(log_path))
    post.check_operating_point(log, log_path)
    return BENCHES[bench](folder, log)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m krespike.settle BENCH", file=sys.stderr)
        return 2
    bench = argv[0]
    return post.run(bench, lambda folder: figures(bench, folder))


if __name__ == "__main__":
    sys.exit(main())
