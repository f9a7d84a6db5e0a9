from pathlib import Path

import numpy as np

from fabclk import measure
from fabclk.runs import plain_deck, run

TARGET = 6.4e9
WINDOW_CENTRE = 0.575
PRESET_TRIM = 16
PRESET_BAND = {"typical": 8, "slow": 7, "fast": 9}
TRIM_CODES = (0, 8, 16, 24, 31)
ROOT = Path(__file__).resolve().parent.parent
VCO_LEVEL = ROOT / "blocks" / "vco.sp"
DECK = ROOT / "benches" / "oscillator" / "free_run_tb.sp"
CODES_PLACE = "* codes and vtune"
CURRENTS_PLACE = "* kick and pushing currents"
# in the order of the deck's wrdata line, supply being the current into the oscillator's vdd
PROBES = ("tankp", "tankn", "tail", "vtune", "supply")


def code_waveforms(name, width, steps, vdd, edge=50e-12):
    """PWL sources for a code that changes at the given (time, code) steps, each through 100 ohm."""
    lines = []
    for bit in reversed(range(width)):
        points = []
        level = None
        for time, code in steps:
            new = vdd if (int(code) >> bit) & 1 else 0.0
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points += [(time, level), (time + edge, new)]
            level = new
        text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
        lines += [f"v{name}{bit} {name}{bit}_src 0 pwl({text})", f"r{name}{bit} {name}{bit}_src {name}{bit}_in 100",
                  f"xb{name}{bit} {name}{bit} {name}{bit}_in vdd_d 0 sg13g2_buf_1"]
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def stimulus_lines(setup, band_steps, trim_steps, vtune_points, kicks=(), injections=()):
    """Code and vtune sources, and the current sources of the kicks and pushing, of one run."""
    vdd = setup.vdd
    codes = [*code_waveforms("band", 4, band_steps, vdd), *code_waveforms("trim", 5, trim_steps, vdd),
             f"vtn vtn 0 {pwl(vtune_points)}"]
    currents = []
    for node in ("tankp", "tail"):
        times = [time for where, time in kicks if where == node]
        if times:
            # 4 ps trapezoids of 5 ma, 20 fc each
            points = [(0.0, 0.0)]
            for time in sorted(times):
                points += [(time, 0.0), (time + 1e-12, 5e-3), (time + 4e-12, 5e-3), (time + 5e-12, 0.0)]
            currents.append(f"ikick_{node} 0 {node} {pwl(points)}")
    for node, points in injections:
        currents.append(f"ipush_{node} 0 {node} {pwl(points)}")
    return {CODES_PLACE: codes, CURRENTS_PLACE: currents}


def oscillator_deck(setup, band_steps, trim_steps, vtune_points, stop, steps_per_cycle, kicks=(), injections=()):
    """The free-run bench with the corner's header and cells, the run's .param line and its stimulus
    written in."""
    written = stimulus_lines(setup, band_steps, trim_steps, vtune_points, kicks, injections)
    return plain_deck(setup, DECK, written,
                      f".param stop={stop:.6e} maxstep={1 / TARGET / steps_per_cycle:.6e}")


def simulate_oscillator(setup, name, usage, probes, **kwargs):
    """Run the free-run bench and return the time axis and the waves at PROBES, some of those the deck
    writes."""
    missing = set(probes) - set(PROBES)
    if missing:
        raise measure.WaveformError(f"{DECK} does not write {', '.join(sorted(missing))}")
    path = setup.folder / "oscillator.txt"
    path.unlink(missing_ok=True)
    run(setup, oscillator_deck(setup, **kwargs), name, usage)
    target = setup.folder / f"{name}.txt"
    path.rename(target)
    time, waves = measure.load_columns(target, list(PROBES))
    return time, {probe: waves[probe] for probe in probes}


def crossings(time, waves):
    difference = waves["tankp"] - waves["tankn"]
    edges = measure.rising_edges(time, difference, 0.0)
    if edges.size < 10:
        raise measure.WaveformError("the oscillator did not start")
    return edges


def cycle_average(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise measure.WaveformError(f"too few samples between {start:.3e} and {stop:.3e} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))



def trim_balance(setup, band, usage, settle=8e-9, dwell=6e-9):
    """Tank common mode less half the tail at several trim codes, and the code that nulls it."""
    errors, code, _ = trim_sweep(setup, band, usage, settle, dwell)
    return errors, code


def trim_sweep(setup, band, usage, settle=8e-9, dwell=6e-9):
    """trim_balance's figures, and the frequency at each of its codes over the last nanosecond."""
    steps = [(settle + (index - 1) * dwell if index else 0.0, code) for index, code in enumerate(TRIM_CODES)]
    stop = settle + (len(TRIM_CODES) - 1) * dwell
    time, waves = simulate_oscillator(
        setup, "trim_balance", usage, ["tankp", "tankn", "tail"], band_steps=[(0.0, band)],
        trim_steps=steps, vtune_points=[(0.0, WINDOW_CENTRE)], stop=stop,
        steps_per_cycle=50)
    errors = []
    frequencies = []
    edges = crossings(time, waves)
    for index in range(len(TRIM_CODES)):
        end = settle + index * dwell
        balance = (waves["tankp"] + waves["tankn"]) / 2 - waves["tail"] / 2
        errors.append(cycle_average(time, balance, end - 1e-9, end))
        inside = edges[(edges > end - 1e-9) & (edges <= end)]
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(errors), balance_code(TRIM_CODES, errors), np.array(frequencies)


def balance_code(codes, errors):
    """Code whose common-mode error is nearest zero, interpolating between measured codes."""
    codes = np.asarray(codes, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if codes.size < 2 or codes.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise measure.WaveformError("trim errors are missing or garbled")
    fine = np.arange(codes[0], codes[-1] + 1)
    return int(fine[np.argmin(np.abs(np.interp(fine, codes, errors)))])
