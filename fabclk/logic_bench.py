"""Self-checking logic bench: the RTL on Verilator, closed around the phase-domain model.

python3 -m fabclk.logic_bench [--out DIR] [--case NAME ...]
"""
import argparse
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fabclk import cosim, model, spice

ROOT = Path(__file__).resolve().parent.parent
TARGET = 6.4e9
REFERENCE_PERIOD = 5e-9
CYCLE = 10e-9
TAP_DIVIDE = 64

# vtune: preset, the pump's compliance and the window taps, in V
VPRESET = 0.6564
RAIL_LOW, RAIL_HIGH = 0.30, 0.85
TAP_LOW, TAP_HIGH = 0.35, 0.80

# lock_sense thresholds at typical (feedback minus reference)
LAG_LIMIT = 103e-12
LEAD_LIMIT = -135e-12

# oscillator at typical: gain magnitude, band steps from code 0 upwards (6.11-6.83 GHz
# in steps of 36-53 MHz as measured; the single steps are placed within that range)
KVCO = 220e6
TOP_BAND_HZ = 6.83e9
BAND_STEPS_MHZ = [53, 52, 51, 50, 51, 49, 48, 36, 51, 48, 47, 47, 46, 46, 45]
TRIM_FREQUENCY_HZ = -18e6 / 31

# trim: balance error (vcm minus half the tail) at codes 0, 16 and 31 at typical, in mV,
# the NMOS width of each code, and the sense path
TRIM_POINTS_MV = {0: 19.86, 16: -0.20, 31: -10.42}
MAIN_WIDTH_UM = 26.0
SEGMENT_UM = 1.05
VHALF_OFFSET_MV = 0.4
COMPARATOR_SIGMA_MV = 8.0 / 3
COMPARATOR_NOISE_MV = 0.3
SENSE_TAU = 5e-9

LOOP = dict(icp=200e-6, r1=12.5e3, c1=24e-12, c2=1e-12, r3=10e3, c3=1 / (2 * np.pi * 42e6 * 10e3), kvco=KVCO)
HORIZON = 40e-6
GRID = 1e-9

STATES = ["RESET", "BIAS", "TRIM", "BAND", "CLOSE", "LOCKWAIT", "LOCKED"]


class BenchError(RuntimeError):
    pass


def band_table(shift_hz=0.0):
    steps = np.concatenate([[0.0], np.cumsum(BAND_STEPS_MHZ)]) * 1e6
    return TOP_BAND_HZ - steps + shift_hz


def trim_error_mv(code):
    """Balance error against the trim code: a quadratic in the log of the NMOS width."""
    codes = np.array(sorted(TRIM_POINTS_MV))
    width = np.log(MAIN_WIDTH_UM + SEGMENT_UM * codes)
    fit = np.polyfit(width, [TRIM_POINTS_MV[code] for code in codes], 2)
    return float(np.polyval(fit, np.log(MAIN_WIDTH_UM + SEGMENT_UM * np.asarray(code))))


class Response:
    """Unit responses of the model's loop on a fine grid, with their slopes."""

    def __init__(self, loop):
        self.time = np.arange(0.0, HORIZON + GRID / 2, GRID)
        self.phase = loop.phase_step(self.time, 1.0)
        self.frequency = loop.frequency_step(self.time, 1.0)
        self.phase_slope = np.gradient(self.phase, GRID)
        self.frequency_slope = np.gradient(self.frequency, GRID)
        # the phase step jumps at zero, so its slope starts one sample in
        self.phase_slope[0] = self.phase_slope[1]

    def at(self, values, age):
        return float(np.interp(age, self.time, values, right=values[-1]))


class Closing:
    """The loop after the hold opens: a start phase and frequency error, plus later kicks."""

    def __init__(self, response, time, vtune, phase, frequency_error):
        self.response = response
        self.start = time
        self.vtune = vtune
        self.phase_terms = [(time, phase)]
        self.frequency_terms = [(time, frequency_error)]

    def free_error(self, time):
        """Free-running frequency error at the start vtune (Hz)."""
        return sum(amount for start, amount in self.frequency_terms if start <= time)

    def phase_error(self, time):
        value = sum(amount * self.response.at(self.response.phase, time - start)
                    for start, amount in self.phase_terms)
        return value + sum(amount * self.response.at(self.response.frequency, time - start)
                           for start, amount in self.frequency_terms)

    def frequency_error(self, time):
        """The oscillator's frequency less the target (Hz), from the slope of the phase error."""
        slope = sum(amount * self.response.at(self.response.phase_slope, time - start)
                    for start, amount in self.phase_terms)
        slope += sum(amount * self.response.at(self.response.frequency_slope, time - start)
                     for start, amount in self.frequency_terms)
        return -TARGET * slope

    def tune(self, time):
        return self.vtune + (self.free_error(time) - self.frequency_error(time)) / KVCO

    def final_tune(self, time):
        return self.vtune + self.free_error(time) / KVCO


@dataclass
class Plant:
    seed: int = 1
    band_shift_hz: float = 0.0
    trim_shift_mv: float = 0.0
    start_phase: float | None = None
    trim_stuck: int | None = None
    vtune_stuck: float | None = None
    comparator_offset_mv: float | None = None
    time: float = 0.0
    tap_phase: float = 0.0
    sense_mv: float = 0.0
    closing: Closing | None = None
    railed: tuple | None = None
    drift: list = field(default_factory=list)
    kicks: list = field(default_factory=list)
    last: dict | None = None

    def __post_init__(self):
        self.rng = np.random.default_rng(self.seed)
        if self.comparator_offset_mv is None:
            self.comparator_offset_mv = float(self.rng.normal(0.0, COMPARATOR_SIGMA_MV))
        self.response = Response(model.Loop(**LOOP))
        self.sense_mv = self.balance_mv(16)

    def balance_mv(self, code):
        return trim_error_mv(code) + self.trim_shift_mv

    def seen_mv(self, code):
        """What the trim comparator compares with zero, less its noise."""
        return self.balance_mv(code) + VHALF_OFFSET_MV + self.comparator_offset_mv

    def shift(self, time):
        return self.band_shift_hz + sum(amount for start, amount in self.drift if start <= time)

    def free_frequency(self, band, trim, vtune, time):
        return (band_table(self.shift(time))[band] + TRIM_FREQUENCY_HZ * (trim - 16)
                - KVCO * (vtune - VPRESET))

    def expected_trim(self):
        """Results that a search on this comparator can give, its noise allowed for: the highest
        code read high, or the preset when the search runs off either end of the range."""
        margin = 3 * COMPARATOR_NOISE_MV
        results = set()
        for code in range(32):
            if self.seen_mv(code) > -margin and (code == 31 or self.seen_mv(code + 1) < margin):
                results.add(16 if code == 31 else code)
        if self.seen_mv(0) < margin:
            results.add(16)
        return sorted(results)

    def expected_bands(self, trim, fine_window):
        """Bands that the search may keep: the nearer of the straddling pair, or either when
        the two lie within the count error of two fine windows of each other."""
        table = band_table(self.shift(self.time)) + TRIM_FREQUENCY_HZ * (trim - 16)
        resolution = 2 * TARGET / fine_window
        above = [code for code in range(16) if table[code] >= TARGET]
        if not above:
            return {0}
        base = above[-1]
        if base == 15:
            return {15}
        fast, slow = table[base] - TARGET, TARGET - table[base + 1]
        if abs(fast - slow) <= resolution:
            return {base, base + 1}
        return {base} if fast < slow else {base + 1}

    def tune(self, time):
        if self.vtune_stuck is not None:
            return self.vtune_stuck
        if self.railed is not None:
            return self.railed[0]
        if self.closing is None:
            return VPRESET
        return float(np.clip(self.closing.tune(time), RAIL_LOW, RAIL_HIGH))

    def step(self, outputs):
        """Inputs of the logic for the cycle that starts at this edge, and its tap edges."""
        time = self.time
        band, trim = outputs["band"], outputs["trim"]
        closed = outputs["hold"] == 0 and outputs["pump_en"] == 1
        previous = self.last or outputs

        # loop state
        if not closed:
            self.closing = None
            self.railed = None
        elif self.closing is None and self.railed is None:
            phase = self.start_phase
            if phase is None:
                phase = float(self.rng.uniform(-0.45, 0.45) * REFERENCE_PERIOD)
            self.reclose(time, VPRESET, phase, band, trim)
        elif band != previous["band"] or trim != previous["trim"]:
            self.reclose(time, self.tune(time), self.phase_now(time), band, trim)

        for kick in [kick for kick in self.kicks if kick[0] <= time]:
            self.kicks.remove(kick)
            if self.closing is not None:
                self.closing.phase_terms.append(kick)
        # drifts from before the loop closed are already in its free-running error
        for start, amount in self.drift:
            if (self.closing is not None and self.closing.start < start <= time
                    and (start, amount) not in self.closing.frequency_terms):
                self.closing.frequency_terms.append((start, amount))
        if self.vtune_stuck is not None and closed and self.railed is None:
            self.railed = (self.vtune_stuck, self.phase_now(time))
            self.closing = None

        if self.closing is not None and self.railed is None:
            raw = self.closing.tune(time)
            final = self.closing.final_tune(time)
            if (raw > RAIL_HIGH and final > RAIL_HIGH) or (raw < RAIL_LOW and final < RAIL_LOW):
                rail = RAIL_HIGH if raw > RAIL_HIGH else RAIL_LOW
                self.railed = (rail, wrap(self.closing.phase_error(time)))
                self.closing = None

        vtune = self.tune(time)
        if self.railed is not None:
            frequency = self.free_frequency(band, trim, self.railed[0], time)
            error = self.railed[1]
            self.railed = (self.railed[0], wrap(error - (frequency - TARGET) / TARGET * CYCLE))
        elif self.closing is not None:
            frequency = TARGET + self.closing.frequency_error(time)
            error = self.closing.phase_error(time)
        else:
            frequency = self.free_frequency(band, trim, VPRESET, time)
            error = None

        # comparators strobed at this edge
        noise = float(self.rng.normal(0.0, COMPARATOR_NOISE_MV))
        if self.trim_stuck is not None:
            trim_high = self.trim_stuck
        else:
            trim_high = int(self.sense_mv + VHALF_OFFSET_MV + self.comparator_offset_mv + noise > 0)
        target = self.balance_mv(trim)
        self.sense_mv = target + (self.sense_mv - target) * np.exp(-CYCLE / SENSE_TAU)
        inputs = dict(
            phase_ok=int(error is not None and LEAD_LIMIT < error < LAG_LIMIT),
            trim_high=trim_high,
            vtune_high=int(vtune > TAP_HIGH),
            vtune_low=int(vtune < TAP_LOW),
        )

        # tap100m edges over this cycle
        toggles = []
        if outputs["en"]:
            advance = 2 * frequency / TAP_DIVIDE * CYCLE
            start = self.tap_phase
            first = np.floor(start) + 1
            for crossing in np.arange(first, start + advance + 1e-12):
                toggles.append(max(1, min(10000, int(round((crossing - start) / advance * 10000)))))
            self.tap_phase = start + advance
        self.time += CYCLE
        self.last = outputs
        return inputs, toggles, dict(vtune=vtune, error=error, frequency=frequency)

    def phase_now(self, time):
        if self.railed is not None:
            return self.railed[1]
        if self.closing is not None:
            return wrap(self.closing.phase_error(time))
        return 0.0

    def reclose(self, time, vtune, phase, band, trim):
        self.railed = None
        error = self.free_frequency(band, trim, vtune, time) - TARGET
        self.closing = Closing(self.response, time, vtune, phase, error)


def wrap(error):
    return float((error + REFERENCE_PERIOD / 2) % REFERENCE_PERIOD - REFERENCE_PERIOD / 2)


class Logic:
    """The Verilator harness, one clk_logic cycle a call."""

    def __init__(self, executable):
        self.process = subprocess.Popen([str(executable)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        text=True, bufsize=1)
        self.record = None

    def cycle(self, rst_n, inputs, write, address, data, toggles):
        line = " ".join(str(value) for value in [rst_n, inputs["phase_ok"], inputs["trim_high"],
                                                   inputs["vtune_high"], inputs["vtune_low"], write,
                                                   address, data, len(toggles), *toggles])
        self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        reply = self.process.stdout.readline().split()
        if len(reply) != 9:
            raise BenchError(f"harness gave {reply!r} for {line!r}")
        if self.record is not None:
            self.record.append(f"{line} {' '.join(reply)}")
        names = ["band", "trim", "en", "hold", "pump_en", "bias_settle", "locked", "rdata", "state"]
        return dict(zip(names, (int(value) for value in reply)))

    def close(self):
        self.process.stdin.write("q\n")
        self.process.stdin.close()
        self.process.wait(timeout=60)


class Run:
    """One case: the logic, the plant and the bench's own register port."""

    def __init__(self, executable, plant):
        self.logic = Logic(executable)
        self.plant = plant
        self.failures = []
        self.cycles = 0
        self.rst_n = 1
        self.address = cosim.ADDRESS["status"]
        self.outputs = dict(band=9, trim=16, en=0, hold=1, pump_en=0, bias_settle=1, locked=0, rdata=0, state=0)
        self.trace = []
        self.states = []

    def cycle(self, write=0, data=0):
        inputs, toggles, analog = self.plant.step(self.outputs)
        self.outputs = self.logic.cycle(self.rst_n, inputs, write, self.address, data, toggles)
        self.cycles += 1
        state = STATES[self.outputs["state"]] if self.outputs["state"] < len(STATES) else "?"
        if not self.states or self.states[-1][1] != state:
            self.states.append((self.cycles, state))
        self.trace.append((self.cycles, self.outputs, inputs, analog))
        return self.outputs

    def run(self, cycles):
        for _ in range(cycles):
            self.cycle()

    def until(self, predicate, limit, what):
        for count in range(limit):
            if predicate(self.outputs):
                return count
            self.cycle()
        if predicate(self.outputs):
            return limit
        self.fail(f"{what} not reached within {limit} cycles")
        return None

    def reset(self, cycles=3):
        """Reset, then wait out the reset synchroniser, which drops writes made before it releases."""
        self.rst_n = 0
        self.run(cycles)
        self.rst_n = 1
        self.run(RESET_SYNC_CYCLES)

    def write(self, name, data):
        self.address = cosim.ADDRESS[name]
        self.cycle(write=1, data=data)
        self.address = cosim.ADDRESS["status"]

    def read(self, name):
        self.address = cosim.ADDRESS[name]
        self.cycle()
        value = self.outputs["rdata"]
        self.address = cosim.ADDRESS["status"]
        return value

    def status(self):
        value = self.read("status")
        return dict(locked=value & 1, trim_fail=(value >> 1) & 1, band_fail=(value >> 2) & 1,
                    vtune_warning=(value >> 3) & 1)

    def expect(self, condition, message):
        if not condition:
            self.fail(message)

    def fail(self, message):
        self.failures.append(message)

    def close(self):
        self.logic.close()


TIMING = cosim.timings()
RESET_SYNC_CYCLES = 3
FINE_WINDOW = TIMING["BAND_FINE_WINDOW_CYCLES"]
LOCK_LIMIT = 4000


def locked(outputs):
    return outputs["locked"] == 1


def cold_start(run, fallback=False):
    run.reset()
    if fallback:
        run.write("control", cosim.CONTROL_FALLBACK)
    return run.until(locked, LOCK_LIMIT, "lock from reset")


def check_trim(run, fallback=False):
    trim = run.read("trim_result")
    if fallback:
        run.expect(trim == TIMING["TRIM_PRESET"], f"fallback trim {trim}, expected the preset {TIMING['TRIM_PRESET']}")
    else:
        expected = run.plant.expected_trim()
        run.expect(trim in expected, f"trim {trim}, expected one of {expected}")
    return trim


def check_band(run, trim):
    band = run.read("band_result")
    expected = run.plant.expected_bands(trim, FINE_WINDOW)
    run.expect(band in expected, f"band {band}, expected one of {sorted(expected)}")
    return band


def check_status(run, **expected):
    status = run.status()
    for name, value in expected.items():
        run.expect(status[name] == value, f"{name} {status[name]}, expected {value}")
    return status


def check_bias_settle(run):
    """bias_settle against the state of the same cycle: high in RESET and BIAS, low in every other state.
    pump_en must be low while bias_settle is high, because the pump's mirror gates are still settling
    under their filter bypass until it falls."""
    wrong = [cycle for cycle, outputs, _, _ in run.trace
             if outputs["bias_settle"] != int(outputs["state"] in (STATES.index("RESET"), STATES.index("BIAS")))]
    if wrong:
        run.fail(f"bias_settle does not follow the state in {len(wrong)} cycles, first at cycle {wrong[0]}")
    pumping = [cycle for cycle, outputs, _, _ in run.trace if outputs["bias_settle"] and outputs["pump_en"]]
    if pumping:
        run.fail(f"pump_en is high while bias_settle is high in {len(pumping)} cycles, first at cycle {pumping[0]}")


def case_cold_start_trim(run):
    cycles = cold_start(run)
    trim = check_trim(run)
    band = check_band(run, trim)
    check_status(run, locked=1, trim_fail=0, band_fail=0, vtune_warning=0)
    run.expect(run.read("loss_count") == 0, "a loss of lock was counted")
    return f"lock after {cycles} cycles, trim {trim}, band {band}"


def case_cold_start_fallback(run):
    run.plant.trim_shift_mv = 6.0
    cycles = cold_start(run, fallback=True)
    trim = check_trim(run, fallback=True)
    band = check_band(run, trim)
    check_status(run, locked=1, trim_fail=0, band_fail=0)
    return f"lock after {cycles} cycles, trim {trim}, band {band}"


def case_trim_range_high(run):
    run.plant.trim_shift_mv = 40.0
    cycles = cold_start(run)
    trim = check_trim(run, fallback=True)
    check_status(run, locked=1, trim_fail=1)
    return f"trim {trim}, lock after {cycles} cycles"


def case_trim_range_low(run):
    run.plant.trim_shift_mv = -40.0
    cycles = cold_start(run)
    trim = check_trim(run, fallback=True)
    check_status(run, locked=1, trim_fail=1)
    return f"trim {trim}, lock after {cycles} cycles"


def case_target_above_bank(run):
    run.plant.band_shift_hz = -0.9e9
    run.reset()
    run.until(lambda outputs: outputs["pump_en"] == 1, LOCK_LIMIT, "CLOSE")
    run.run(1000)
    band = run.read("band_result")
    run.expect(band == 0, f"band {band}, expected 0")
    check_status(run, locked=0, band_fail=1)
    return f"band {band}"


def case_target_below_bank(run):
    run.plant.band_shift_hz = 0.9e9
    run.reset()
    run.until(lambda outputs: outputs["pump_en"] == 1, LOCK_LIMIT, "CLOSE")
    run.run(1000)
    band = run.read("band_result")
    run.expect(band == 15, f"band {band}, expected 15")
    check_status(run, locked=0, band_fail=1)
    return f"band {band}"


def one_band_off(run, sign):
    """The oscillator moves by 1.3 band steps between the search and CLOSE."""
    run.reset()
    run.until(lambda outputs: outputs["pump_en"] == 1, LOCK_LIMIT, "CLOSE")
    searched = run.outputs["band"]
    run.plant.drift.append((run.plant.time, sign * 1.3 * BAND_STEPS_MHZ[min(searched, 14)] * 1e6))
    run.until(locked, 2 * LOCK_LIMIT, "lock after the band step")
    band = run.read("band_result")
    wanted = searched + (1 if sign > 0 else -1)
    run.expect(band == wanted, f"band {band}, expected {wanted} after a search that ended on {searched}")
    check_status(run, locked=1, band_fail=0)
    run.expect(run.read("loss_count") == 0, "a loss of lock was counted")
    return f"search ended on {searched}, band {band} at the end"


def case_one_band_off_high(run):
    return one_band_off(run, +1)


def case_one_band_off_low(run):
    return one_band_off(run, -1)


def case_vtune_stuck_high(run):
    run.plant.vtune_stuck = RAIL_HIGH
    run.reset()
    run.until(lambda outputs: outputs["pump_en"] == 1, LOCK_LIMIT, "CLOSE")
    searched = run.outputs["band"]
    run.run((16 - searched) * (TIMING["VTUNE_OUT_CYCLES"] + 2) + 100)
    band = run.read("band_result")
    run.expect(band == 15, f"band {band}, expected 15")
    check_status(run, locked=0, band_fail=1)
    return f"search ended on {searched}, band {band} at the end"


def phase_kick(run, step):
    cycles = cold_start(run)
    if cycles is None:
        return "no lock"
    band = run.outputs["band"]
    run.plant.kicks.append((run.plant.time, step))
    lost = run.until(lambda outputs: outputs["locked"] == 0, TIMING["LOSS_WINDOW_CYCLES"], "loss of lock")
    relock = run.until(locked, LOCK_LIMIT, "relock")
    run.expect(run.read("loss_count") == 1, "loss of lock not counted once")
    run.expect(run.read("band_result") == band, "band changed by the phase kick")
    return f"lock lost {lost} cycles after the kick, regained {relock} cycles later"


def case_feedback_lags_1ns(run):
    return phase_kick(run, 1e-9)


def case_feedback_leads_1ns(run):
    return phase_kick(run, -1e-9)


def case_vtune_drift_keeps_lock(run):
    """A part calibrated in production, locked near the upper tap, then a 29 mV drift of vtune."""
    table = band_table()
    band = int(np.argmin(np.abs(table - (TARGET + (0.785 - VPRESET) * KVCO))))
    run.plant.band_shift_hz = TARGET + (0.785 - VPRESET) * KVCO - table[band]
    run.reset()
    run.write("band_preset", band)
    run.write("control", cosim.CONTROL_BYPASS)
    run.until(locked, LOCK_LIMIT, "lock")
    before = run.trace[-1][3]["vtune"]
    steps = 10
    for index in range(steps):
        run.plant.drift.append((run.plant.time + index * 100e-9, 0.029 * KVCO / steps))
    run.run(1500)
    after = run.trace[-1][3]["vtune"]
    check_status(run, locked=1, vtune_warning=1)
    run.expect(run.read("loss_count") == 0, "a loss of lock was counted")
    run.expect(run.read("band_result") == band, "band changed in LOCKED")
    run.expect(all(entry[1]["locked"] for entry in run.trace[-1400:-3]), "lock dropped during the drift")
    return f"vtune {before:.3f} V before the drift, {after:.3f} V after"


def case_fallback_after_lock_restart(run):
    run.plant.trim_shift_mv = 3.0
    cycles = cold_start(run)
    trimmed = check_trim(run)
    run.expect(trimmed != TIMING["TRIM_PRESET"], f"trimmed code {trimmed} equals the preset, so the case shows nothing")
    run.write("bias_wait", 40)
    run.write("control", cosim.CONTROL_FALLBACK)
    run.run(50)
    run.expect(run.outputs["locked"] == 1 and run.outputs["trim"] == trimmed,
               "writing the mode bit acted before the restart")
    run.write("control", cosim.CONTROL_FALLBACK | cosim.CONTROL_RESTART)
    run.run(2)
    run.expect(run.outputs["hold"] == 1 and run.outputs["pump_en"] == 0 and run.outputs["en"] == 1
               and run.outputs["locked"] == 0, "restart did not close the hold and stop the pump")
    state = STATES[run.read("state")]
    run.expect(state == "BIAS", f"restart left the sequencer in {state}")
    relock = run.until(locked, LOCK_LIMIT, "relock after restart")
    trim = check_trim(run, fallback=True)
    run.expect(run.read("bias_wait") == 40, "restart cleared the bias wait")
    run.expect(run.read("control") == cosim.CONTROL_FALLBACK, "restart cleared the mode bit")
    return f"trim {trimmed} before the restart, {trim} after, relock {relock} cycles after the restart"


def case_loss_and_relock(run):
    cycles = cold_start(run)
    band = run.outputs["band"]
    # a 2.5-band drop of the oscillator puts vtune on its low rail
    run.plant.drift.append((run.plant.time, -2.5 * 48e6))
    lost = run.until(lambda outputs: outputs["locked"] == 0, 2000, "loss of lock")
    relock = run.until(locked, LOCK_LIMIT, "relock")
    trim = run.read("trim_result")
    new_band = check_band(run, trim)
    run.expect(new_band < band, f"band {new_band} after the drop, expected below {band}")
    run.expect(run.read("loss_count") == 1, "loss of lock not counted once")
    check_status(run, locked=1, band_fail=0)
    return f"band {band} before the drop, {new_band} after; lock lost {lost} cycles after it, regained {relock} cycles later"


def case_reset_mid_search(run):
    run.reset()
    run.write("bias_wait", 20)
    run.until(lambda outputs: STATES[outputs["state"]] == "BAND", LOCK_LIMIT, "BAND")
    run.run(150)
    run.rst_n = 0
    run.cycle()
    out = run.outputs
    run.expect(out["hold"] == 1 and out["en"] == 0 and out["pump_en"] == 0 and out["locked"] == 0,
               "reset did not close the hold and stop the bias and pump at once")
    run.expect(out["band"] == TIMING["BAND_PRESET"] and out["trim"] == TIMING["TRIM_PRESET"],
               "reset did not load the preset codes")
    run.run(2)
    run.rst_n = 1
    run.run(RESET_SYNC_CYCLES)
    run.expect(run.read("bias_wait") == TIMING["BIAS_WAIT_CYCLES"], "reset left a written register")
    cycles = run.until(locked, LOCK_LIMIT, "lock after reset")
    return f"lock {cycles} cycles after the reset"


def case_calibration_bypass(run):
    run.reset()
    run.write("trim_preset", 21)
    run.write("band_preset", 8)
    run.write("control", cosim.CONTROL_BYPASS)
    run.write("bias_wait", 1)
    close = run.until(lambda outputs: outputs["pump_en"] == 1, 5, "CLOSE after the bias wait write")
    run.expect(run.outputs["band"] == 8 and run.outputs["trim"] == 21, "bypass did not use the preset codes")
    visited = {state for _, state in run.states}
    run.expect(not visited & {"TRIM", "BAND"}, "bypass ran a search")
    cycles = run.until(locked, LOCK_LIMIT, "lock")
    return f"CLOSE {close} cycles after the last write, lock {cycles} cycles later"


CASES = {
    "cold_start_trim": (case_cold_start_trim, dict(seed=1)),
    "cold_start_fallback": (case_cold_start_fallback, dict(seed=2)),
    "trim_range_high": (case_trim_range_high, dict(seed=3)),
    "trim_range_low": (case_trim_range_low, dict(seed=4)),
    "target_above_bank": (case_target_above_bank, dict(seed=5)),
    "target_below_bank": (case_target_below_bank, dict(seed=6)),
    "one_band_off_high": (case_one_band_off_high, dict(seed=7)),
    "one_band_off_low": (case_one_band_off_low, dict(seed=8)),
    "vtune_stuck_high": (case_vtune_stuck_high, dict(seed=9)),
    "feedback_lags_1ns": (case_feedback_lags_1ns, dict(seed=10)),
    "feedback_leads_1ns": (case_feedback_leads_1ns, dict(seed=11)),
    "vtune_drift_keeps_lock": (case_vtune_drift_keeps_lock, dict(seed=12)),
    "fallback_after_lock_restart": (case_fallback_after_lock_restart, dict(seed=13)),
    "loss_and_relock": (case_loss_and_relock, dict(seed=14)),
    "reset_mid_search": (case_reset_mid_search, dict(seed=15)),
    "calibration_bypass": (case_calibration_bypass, dict(seed=16)),
}


def build(folder):
    folder = Path(folder).resolve()
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "logic-harness", f"LOGIC_DIR={folder}"],
                            capture_output=True, text=True)
    executable = folder / "Vpll_logic"
    if result.returncode != 0 or not executable.exists():
        raise BenchError(f"building the harness failed: {result.stdout[-2000:]} {result.stderr[-2000:]}")
    return executable


def reset_unknowns(folder):
    folder = Path(folder).resolve()
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "reset-test", f"LOGIC_DIR={folder}"],
                            capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("reset_unknowns = ")]
    if result.returncode != 0 or len(lines) != 1:
        raise BenchError(f"the reset test did not run: {result.stdout[-2000:]} {result.stderr[-2000:]}")
    for line in result.stdout.splitlines():
        if line.startswith("unknown"):
            print(f"reset test: {line}")
    return int(lines[0].split("=")[1])


def run_case(executable, name):
    function, plant_arguments = CASES[name]
    run = Run(executable, Plant(**plant_arguments))
    try:
        detail = function(run)
        check_bias_settle(run)
    except BenchError as error:
        run.fail(str(error))
        detail = "harness failed"
    finally:
        run.close()
    return run.failures, detail, run.cycles


def record_locked(executable, path, cycles):
    """Stimulus and outputs of case cold_start_trim from reset, and of `cycles` more in LOCKED,
    one harness line and its reply a line, for a replay of the netlist."""
    run = Run(executable, Plant(**CASES["cold_start_trim"][1]))
    run.logic.record = []
    try:
        if cold_start(run) is None:
            raise BenchError("no lock from reset")
        start = run.cycles
        run.run(cycles)
        if not all(entry[1]["locked"] for entry in run.trace[start:]):
            raise BenchError("lock lost during the recording")
    finally:
        run.close()
    Path(path).write_text("\n".join(run.logic.record) + "\n")
    return start


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out")
    parser.add_argument("--case", nargs="*", choices=list(CASES))
    parser.add_argument("--stimulus", help="record cold_start_trim into LOCKED to this file, and run no case")
    parser.add_argument("--locked-cycles", type=int, default=2000)
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)
    if args.stimulus:
        try:
            start = record_locked(build(folder / "logic"), args.stimulus, args.locked_cycles)
        except BenchError as error:
            print(f"logic bench failed: {error}", file=sys.stderr)
            return 1
        print(f"note: case cold_start_trim locked after {start} cycles and ran {args.locked_cycles} cycles in LOCKED")
        return 0

    try:
        executable = build(folder / "logic")
        unknowns = reset_unknowns(folder / "logic")
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    failures = 0
    for name in args.case or CASES:
        problems, detail, cycles = run_case(executable, name)
        failures += len(problems)
        verdict = "pass" if not problems else "FAIL: " + "; ".join(problems)
        print(f"case {name}: {verdict} ({detail}; {cycles} cycles)")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu_figure(main()))
