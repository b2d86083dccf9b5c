import argparse
import csv
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

import blocks as benches

CLOCK_S = benches.CLOCK_S
SETTLE_CYCLES = 8  # READY after BOOST falls
AGE_LIMIT_S = 1e-3  # hold age at which the hold is no longer valid, 20000 cycles
RETENTION_ROWS = 15  # refresh_rows of the retention figure at the datasheet's timing
SIGNAL_MV = 7.0  # wake and READY error limit
MIRROR_RATIO = 8  # 8:1 mirror, and 8 pnp around the unit
PNP_COUNT = 8

# The pattern of model/benches/sequencer.sp, as refresh_rows, wake_cycles, active and period.
# Its figure is the warm refresh row and the hold row after it, as in steady operation.
SEQUENCER_PATTERN = (1, 7, 6e-6, 7e-6)


# INTERPOLATION

def along(x, grid, values):
    """values over grid, at x, linear between points. x beyond the grid is an error."""
    x = np.asarray(x, dtype=float)
    if np.any(x < grid[0]) or np.any(x > grid[-1]):
        raise ValueError(f"{x.min():.4g} to {x.max():.4g} lies outside the bench's {grid[0]:.4g} to {grid[-1]:.4g}")
    return np.interp(x, grid, values)


class Blocks:
    """The block benches of one corner, as functions of current, voltage and temperature."""

    def __init__(self, data):
        self.data = data
        self.temps = np.asarray(data["temps"])

    def _at(self, temp, rows, grid, x):
        """Interpolate along x in the two temperature rows around temp, then between them."""
        temp = float(temp)
        upper = int(np.clip(np.searchsorted(self.temps, temp), 1, len(self.temps) - 1))
        lower = upper - 1
        weight = (temp - self.temps[lower]) / (self.temps[upper] - self.temps[lower])
        if not 0.0 <= weight <= 1.0:
            raise ValueError(f"{temp} C lies outside the bench's {self.temps[0]} to {self.temps[-1]} C")
        return (1 - weight) * along(x, grid, rows[lower]) + weight * along(x, grid, rows[upper])

    def veb(self, current, temp):
        return self._at(temp, self.data["pnp_veb"], self.data["pnp_ln_current"], np.log(current))

    def resistance(self, temp):
        return float(np.interp(temp, self.temps, self.data["resistor_ohm"]))

    def vgs(self, current, temp):
        return self._at(temp, self.data["diode_vgs"], self.data["diode_ln_current"], np.log(current))

    def copy_ratio(self, copy_drain, unit_drain, temp):
        """Output copy's current at VREF, through its drain switch, over the 1x unit's at its own drain (finding R5)."""
        copy = self._at(temp, self.data["copy_a"], self.data["drain_v"], copy_drain)
        unit = self._at(temp, self.data["unit_a"], self.data["drain_v"], unit_drain)
        return copy / unit


# PTAT CORE

def ptat_current(model, temp, offset=0.0, ratio_error=0.0):
    """I with VEB(64 I / 8) - VEB(I / 8) + offset = I R, by bisection on ln I.

    The unit pnp carries the eight mirror units' current, and the eight pnp around it share
    the 1x branch. The op-amp holds VA = VB, less its input offset.
    """
    offset = np.asarray(offset, dtype=float)
    ratio_error = np.asarray(ratio_error, dtype=float)
    resistance = model.resistance(temp)
    low = np.full(np.broadcast(offset, ratio_error).shape, math.log(0.2e-6))
    high = np.full_like(low, math.log(5e-6))

    def gap(ln_current):
        current = np.exp(ln_current)
        unit = model.veb(MIRROR_RATIO * (1 + ratio_error) * current, temp)
        outer = model.veb(current / PNP_COUNT, temp)
        return unit - outer + offset - current * resistance

    for _ in range(60):
        middle = 0.5 * (low + high)
        rising = gap(middle) > 0
        low = np.where(rising, middle, low)
        high = np.where(rising, high, middle)
    return np.exp(0.5 * (low + high))


def vref(model, temp, offset=0.0, ratio_error=0.0, copy_error=0.0, diode_shift=0.0):
    """VREF = VGS of the diode at the copied PTAT current. The copy's ratio depends on VREF itself."""
    current = ptat_current(model, temp, offset, ratio_error)
    unit_drain = model.veb(MIRROR_RATIO * current, temp)  # VB = VA
    volts = model.vgs(current, temp)
    for _ in range(10):
        copied = current * model.copy_ratio(volts, unit_drain, temp) * (1 + np.asarray(copy_error))
        volts = model.vgs(copied, temp) + diode_shift
    return volts


def curve(model):
    return np.array([float(vref(model, temp)) for temp in model.temps])


def curve_error(predicted, transistors):
    """Largest gap between the model's curve and the transistors', either sign."""
    predicted, transistors = np.asarray(predicted), np.asarray(transistors)
    if predicted.shape != transistors.shape or not predicted.size:
        raise ValueError("the two curves must have the same temperatures")
    return float(np.max(np.abs(predicted - transistors)))


# MISMATCH

def pair_offset(pair, load):
    """Input offset sigma of a pair with a mirror load: the load's current error over the pair's gm."""
    referred = load["sigma_v"] * pair["volts_per_ln_current"] / load["volts_per_ln_current"]
    return math.sqrt(2) * math.hypot(pair["sigma_v"], referred)


def sigmas(matched):
    """Sigma of each error that moves VBUF, from the spread of the matched devices."""
    unit = matched["mirror_unit"]["sigma_v"] / matched["mirror_unit"]["volts_per_ln_current"]
    return {
        "core_offset_v": math.hypot(pair_offset(matched["core_pair"], matched["core_load"]),
                                    matched["pnp"]["sigma_v"] * math.sqrt(1 + 1 / PNP_COUNT)),
        "ratio": unit * math.sqrt(1 + 1 / MIRROR_RATIO),
        "copy": unit * math.sqrt(2),
        "diode_v": matched["diode"]["sigma_v"],
        "follower_offset_v": pair_offset(matched["follower_pair"], matched["follower_load"]),
    }


def draw(sigma, count, generator):
    return {name: generator.normal(0.0, value, count) for name, value in sigma.items()}


# WAKE

class Wake:
    """The follower's slew-limited first-order response to the core's VREF after a release.

    VREF is taken from a boosted row of the release bench as it is: a plain row's start, or a warm
    refresh row's start from the held PGH with the step that closing the switch gives, and in both
    the bump that the follower's tail step leaves on VREF once BOOST falls. At another wake_cycles
    than the bench's the bump moves with BOOST's fall, while the start and the closing step keep
    the bench's timing. While BOOST is high the follower has its boosted slew rate, bandwidth and
    offset. When BOOST falls, the boost current decays with the bench's time constant, and the
    offset and bandwidth follow it.
    """

    def __init__(self, data, kind="plain"):
        if f"wake_{kind}" not in data:
            raise ValueError(f"the release bench has no boosted {kind} row to take a wake from")
        trace = data[f"wake_{kind}"]
        time = np.asarray(trace["time_s"])
        core = np.asarray(trace["vref_v"])
        boost_at = trace["boost_s"]
        self.core_final = float(trace["final_v"])
        keep = (time >= 0) & (time <= boost_at)
        self.core_time = time[keep]
        self.core_shape = core[keep] / self.core_final
        after = time >= boost_at
        self.bump_time = time[after] - boost_at
        self.bump_shape = core[after] / self.core_final - 1
        self.slew = {mode: data[f"follower_slew_{mode}_v_per_s"] for mode in ("normal", "boost")}
        self.tau = {mode: 1 / (2 * math.pi * data[f"follower_f3db_{mode}_hz"]) for mode in ("normal", "boost")}
        self.offset = {mode: data[f"follower_offset_{mode}_v"] for mode in ("normal", "boost")}
        self.decay = data[f"decay_{kind}_s"]

    def core(self, time, final, boost_at):
        start = np.interp(time, self.core_time, self.core_shape, left=0.0, right=1.0)
        since = time - boost_at
        bump = np.where(since >= 0, np.interp(since, self.bump_time, self.bump_shape, right=0.0), 0.0)
        return final * (start + bump)

    def response(self, core_final, follower_error, boost_at, ready_at, until, step=2e-9):
        """Step every frame from release to power-down. Returns the final VBUF, the largest error
        from READY on, and the time of the last error above the signal limit."""
        final = core_final + self.offset["normal"] + follower_error
        vbuf = np.zeros_like(core_final)
        ready_error = np.zeros_like(core_final)
        settle = np.zeros_like(core_final)
        for now in np.arange(0.0, until + step / 2, step):
            fading = np.where(now < boost_at, 1.0, np.exp(-np.maximum(now - boost_at, 0) / self.decay))
            offset = self.offset["normal"] + (self.offset["boost"] - self.offset["normal"]) * fading
            tau = self.tau["normal"] + (self.tau["boost"] - self.tau["normal"]) * fading
            slew = self.slew["normal"] + (self.slew["boost"] - self.slew["normal"]) * fading
            target = self.core(now, core_final, boost_at) + offset + follower_error
            vbuf = vbuf + np.clip((target - vbuf) * -np.expm1(-step / tau), -slew * step, slew * step)
            error = np.abs(vbuf - final)
            ready_error = np.where(now >= ready_at, np.maximum(ready_error, error), ready_error)
            settle = np.where(error > SIGNAL_MV / 1000, now + step, settle)
        return final, ready_error, settle


# SEQUENCER

def boost_time(wake_cycles):
    """Release to BOOST's fall at the mean clock phase: BOOST falls on edge 2 + wake_cycles."""
    if wake_cycles != int(wake_cycles) or not 0 <= wake_cycles <= 63:
        raise ValueError("wake_cycles is a 6-bit value")
    return benches.edge_time(2 + wake_cycles)


def ready_delay(states, kind, wake_cycles, phase=0.5 * CLOCK_S):
    """Release to READY, 8 edges after BOOST falls, and in a cold row never before the least delay
    that keeps a plain row honest."""
    boost_time(wake_cycles)
    edge = 2 + wake_cycles + SETTLE_CYCLES
    if kind == "cold":
        edge = max(edge, states["cold_ready_edges"])
    elif kind not in ("plain", "hold", "warm"):
        raise ValueError(f"no row kind {kind!r}")
    return benches.edge_time(edge, phase)


def sample_close(states, kind, phase=0.5 * CLOCK_S):
    """Release to the edge on which a refresh row's sample is complete and SAMPLE falls."""
    settle = {"warm": states["start_cycles"], "cold": states["cold_settle_cycles"]}[kind]
    return benches.edge_time(2 + settle + states["sample_cycles"], phase)


def hold_rows(refresh_rows, period_s, close_s):
    """Hold rows after a refresh row whose sample closes close_s after its release: refresh_rows, or
    fewer where the age limit comes first. The nth row after the refresh is released n periods after it."""
    if refresh_rows != int(refresh_rows) or not 0 <= refresh_rows <= 63:
        raise ValueError("refresh_rows is a 6-bit value")
    rows = 0
    while rows < refresh_rows and (rows + 1) * period_s < close_s + AGE_LIMIT_S:
        rows += 1
    return rows


def refresh_periods(states, refresh_rows, period_s, opening="warm"):
    """Refresh row and hold rows of each refresh period in steady retention mode, as (kind, rows).

    The refresh that the row count asks for is warm while the hold is still valid at its release.
    Where the age limit comes first the next row is cold, so past the limit the periods are cold,
    or warm and cold in turn. The periods are followed from one that opens with the given kind
    until the pattern repeats, and the repeating part is returned.
    """
    periods = []
    while opening not in [kind for kind, _ in periods]:
        close_s = sample_close(states, opening)
        holds = hold_rows(refresh_rows, period_s, close_s)
        periods.append((opening, holds))
        opening = "warm" if (holds + 1) * period_s < close_s + AGE_LIMIT_S else "cold"
    return periods[[kind for kind, _ in periods].index(opening):]


# SUPPLY CURRENT

def wake_charge(states, kind, wake_cycles, active_s):
    """Charge that a wake adds to a row over its settled current: the start, the boost for
    wake_cycles cycles, its fade until power-down, and the parking after it.

    Where BOOST falls before it does in the release bench, the start may not be over. The excess
    current then follows the bench's boosted row until BOOST falls and fades from the level that it
    had there, and the start's charge inside the bench's boost is taken out of the start charge.
    """
    boost_s = boost_time(wake_cycles)
    if active_s < boost_s:
        raise ValueError("the row powers down before BOOST falls")
    decay = states[f"decay_{kind}_s"]
    fade = decay * -math.expm1(-(active_s - boost_s) / decay)
    start, boost = states[f"start_{kind}_c"], states[f"boost_{kind}_a"]
    if boost_s >= states["boost_bench_s"]:
        return start + boost * (boost_s + fade)

    if f"excess_{kind}" not in states:
        raise ValueError(f"BOOST falls before the release bench's, and the {kind} row's excess current is not known")
    time, excess = (np.asarray(states[f"excess_{kind}"][key]) for key in ("time_s", "excess_a"))
    level = float(np.interp(boost_s, time, excess))
    inside = time < boost_s
    before = float(np.trapezoid(np.append(excess[inside], level), np.append(time[inside], boost_s)))
    start_inside = float(np.trapezoid(excess - boost, time))
    return start - start_inside + before + level * fade


def row_charge(states, kind, wake_cycles, active_s, period_s):
    """Charge of one row and the power-down after it."""
    if not 0 < active_s < period_s:
        raise ValueError("a row needs an active time shorter than its period")
    return (states[f"idd_{kind}_a"] * active_s + wake_charge(states, kind, wake_cycles, active_s)
            + states["supply_pd_a"] * (period_s - active_s))


def mean_current(states, retain, refresh_rows, wake_cycles, active_s, period_s, after_reset=False):
    """Mean supply current over a refresh period. In plain mode every row is a plain row. In retention
    mode a period is a refresh row and its hold rows, in the steady pattern of refresh_periods, or
    with after_reset the first period after a reset, whose cold row starts from PGH as the initial
    solve left it."""
    if not retain:
        return row_charge(states, "plain", wake_cycles, active_s, period_s) / period_s
    if after_reset:
        states = {**states, "start_cold_c": states["start_first_c"]}
        periods = [("cold", hold_rows(refresh_rows, period_s, sample_close(states, "cold")))]
    else:
        periods = refresh_periods(states, refresh_rows, period_s)

    charge = duration = 0.0
    for kind, holds in periods:
        # A power-down in the window only puts the refresh off, but a row that never outlasts
        # the window's close never completes a sample.
        if active_s <= sample_close(states, kind, phase=CLOCK_S):
            raise ValueError(f"a {kind} row that powers down before its sample window closes never completes a refresh")
        charge += (row_charge(states, kind, wake_cycles, active_s, period_s)
                   + holds * row_charge(states, "hold", wake_cycles, active_s, period_s))
        duration += (1 + holds) * period_s
    return charge / duration


def error_pct(model, transistors):
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0:
        raise ValueError(f"no error against {transistors!r}")
    return 100 * abs(model - transistors) / transistors


# HOLD

def hold_drift(states):
    """PGH's drift in V/s with the switch open, from the leakage into the held node over its
    capacitance, in whichever of a hold row and power-down moves it faster."""
    rates = []
    for state in ("row", "down"):
        capacitance = states[f"hold_{state}_f"]
        if not capacitance > 0:
            raise ValueError(f"the held node's capacitance in the {state} state is {capacitance!r}")
        rates.append(states[f"hold_{state}_a"] / capacitance)
    return max(rates, key=abs)


def hold_error(drift, gain, age_s):
    """PGH's droop and VBUF's error after age_s of hold."""
    pgh = drift * np.asarray(age_s, dtype=float)
    return pgh, gain * pgh


def frames(model, data, temp, wake_cycles, active_s, period_s, count, seed, kind="plain"):
    """Duty-cycled rows of one kind, of dice drawn from the mismatch sigmas, each released at a
    random clock phase. The same seed gives every kind the same dice."""
    boost_time(wake_cycles)
    generator = np.random.default_rng(seed)
    errors = draw(sigmas(data["matched"]), count, generator)
    core_final = vref(model, temp, errors["core_offset_v"], errors["ratio"], errors["copy"], errors["diode_v"])
    nominal = float(vref(model, temp))
    wake = Wake(data, kind)
    core_final = core_final * wake.core_final / nominal  # the release bench's final level, moved by each draw
    phase = generator.uniform(0.0, CLOCK_S, count)
    boost_at = benches.edge_time(2 + wake_cycles, phase)
    ready_at = ready_delay(data, kind, wake_cycles, phase)
    if np.any(ready_at >= active_s):
        raise ValueError("READY comes after the end of the active time")
    final, ready_error, settle = wake.response(core_final, errors["follower_offset_v"], boost_at, ready_at, active_s)
    return {
        "vbuf_mean_mv": 1000 * float(np.mean(final)),
        "vbuf_sigma_mv": 1000 * float(np.std(final, ddof=1)),
        "ready_err_max_mv": 1000 * float(ready_error.max()),
        "ready_err_mean_mv": 1000 * float(ready_error.mean()),
        "settle_max_us": 1e6 * float(settle.max()),
    }


# FITS FROM THE RELEASE BENCH

SETTLED_S = 1e-6  # the end of a row or of the last power-down, taken as settled
BOOSTED_S = 0.3e-6  # before BOOST falls, taken as the boosted level
GUARD_S = 10e-9  # kept clear of the edge that ends a level
DECAY_FIT_S = (0.8e-6, 3.8e-6)  # after BOOST falls, once the sink has taken over


def release_figures(data):
    """The wakes of the first plain row and the boosted warm refresh row, the power-down current, and
    each row kind's settled current, boost current, boost decay and start charge, read from the
    release bench."""
    time, core, supply = (np.asarray(data[key]) for key in ("rows_t", "rows_vref", "rows_supply"))
    rows = {row["name"]: row for row in data["rows"]}
    for name, kind, boosted in benches.RELEASE_ROWS:
        row = rows.get(name)
        if row is None or row["kind"] != kind or (row["boost"] > row["release"]) != boosted:
            raise ValueError(f"the release bench has no {kind} row {name} with BOOST {'high' if boosted else 'low'}")

    # PINS OF EACH ROW
    for row in data["rows"]:
        core_level, sample_level = benches.ROW_PINS[row["kind"]]
        probes = [(row["release"] + GUARD_S, sample_level), (row["down"] - GUARD_S, sample_level)]
        if row["window"]:
            probes.append((sum(row["window"]) / 2, 1))
        for moment, sampled in probes:
            expected = (core_level, sampled)
            shown = [float(np.interp(moment, time, data[f"rows_{pin}"])) for pin in ("core", "sample")]
            if any(abs(level - want) > 0.1 for level, want in zip(shown, expected)):
                raise ValueError(f"the release bench's row {row['name']} has CORE at {shown[0]:.2f} and SAMPLE at "
                                 f"{shown[1]:.2f} of the supply {1e6 * (moment - row['release']):.3f} us after release, "
                                 f"which is no {row['kind']} row")

    def span(start, stop):
        keep = (time >= start) & (time <= stop)
        if keep.sum() < 3:
            raise ValueError(f"too few release points between {start:.4g} and {stop:.4g} s")
        return keep

    def mean(start, stop, values):
        keep = span(start, stop)
        return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))

    def charge(start, stop, values):
        keep = span(start, stop)
        return float(np.trapezoid(values[keep], time[keep]))

    def start_charge(row, kind):
        """What the row and its power-down take beyond the settled currents, the boost and its fade."""
        active = row["down"] - row["release"]
        boost_s = row["boost"] - row["release"]
        decay, boost = found[f"decay_{kind}_s"], found[f"boost_{kind}_a"]
        extra = (charge(row["release"], row["down"], supply - found[f"idd_{kind}_a"])
                 + charge(row["down"], row["end"], supply - found["supply_pd_a"]))
        return extra - boost * (boost_s + decay * -math.expm1(-(active - boost_s) / decay))

    def trace(row):
        keep = span(row["release"], row["down"])
        return {"time_s": time[keep] - row["release"], "vref_v": core[keep], "boost_s": row["boost"] - row["release"],
                "final_v": mean(row["down"] - 0.5e-6, row["down"] - GUARD_S, core)}

    found = {"supply_pd_a": mean(time[-1] - SETTLED_S, time[-1], supply), "boost_bench_s": benches.RELEASE_BOOST_S}
    for name in ("first", "warm"):
        if rows[name]["boost"] + DECAY_FIT_S[1] > rows[name]["down"]:
            raise ValueError(f"the {name} row powers down before the boost current has decayed")
    found["wake_plain"], found["wake_warm"] = trace(rows["first"]), trace(rows["warm"])

    for kind in ("plain", "hold", "warm"):
        settled_row, row = rows[f"{kind}_settled"], rows[kind]
        settled = mean(settled_row["down"] - SETTLED_S, settled_row["down"] - GUARD_S, supply)
        excess = supply - settled
        boost = mean(row["boost"] - BOOSTED_S, row["boost"] - GUARD_S, excess)

        # The excess over the settled current falls as exp(-t / decay) after BOOST falls.
        window = span(row["boost"] + DECAY_FIT_S[0], row["boost"] + DECAY_FIT_S[1])
        if window.sum() < 10 or np.any(excess[window] <= 0):
            raise ValueError(f"the {kind} row's boost current has no decay to fit")
        slope = np.polyfit(time[window], np.log(excess[window]), 1)[0]
        if slope >= 0:
            raise ValueError(f"the {kind} row's boost current does not decay after BOOST falls")
        decay = -1 / slope

        found.update({f"idd_{kind}_a": settled, f"boost_{kind}_a": boost, f"decay_{kind}_s": decay})
        found[f"start_{kind}_c"] = start_charge(row, kind)
        boosted = span(row["release"], row["boost"])
        found[f"excess_{kind}"] = {"time_s": time[boosted] - row["release"], "excess_a": excess[boosted]}

    # A cold row drives CORE and SAMPLE as a plain row does until its window closes, so it takes the
    # plain row's figures. After a reset it starts from PGH as the initial solve left it, as the
    # first row does.
    for key in ("idd_{}_a", "boost_{}_a", "decay_{}_s", "start_{}_c", "excess_{}"):
        found[key.format("cold")] = found[key.format("plain")]
    found["start_first_c"] = start_charge(rows["first"], "plain")
    return found


# BENCH

def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="ROVAL model bench at one corner")
    parser.add_argument("--period-us", type=float, default=20.0, help="row period")
    parser.add_argument("--active-us", type=float, default=8.0, help="time from release to power-down")
    parser.add_argument("--wake-cycles", type=int, default=40)
    parser.add_argument("--warm-wake-cycles", type=int, default=7, help="wake_cycles of the warm refresh rows")
    parser.add_argument("--frames", type=int, default=4000)
    parser.add_argument("--folder", help="run folder, by default $SIGNOFF_DIR")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(arguments.folder or os.environ["SIGNOFF_DIR"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"error: {missing.args[0]} is not set; the model runs as a signoff command bench")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    data = benches.simulate(header, netlist, folder)
    data.update(release_figures(data))
    model = Blocks(data)

    predicted = curve(model)
    with open(folder / "curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "transistors_mv", "model_mv"])
        for row in zip(model.temps, 1000 * data["macro_vref"], 1000 * predicted):
            writer.writerow([f"{value:.4f}" for value in row])

    wake_cycles, active_s, period_s = arguments.wake_cycles, 1e-6 * arguments.active_us, 1e-6 * arguments.period_us
    run = frames(model, data, temp, wake_cycles, active_s, period_s, arguments.frames, seed)
    warm = frames(model, data, temp, arguments.warm_wake_cycles, active_s, period_s, arguments.frames, seed,
                  kind="warm")

    # SUPPLY CURRENT AGAINST REFRESH_ROWS
    with open(folder / "idd_refresh.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["refresh_rows", "plain_ua", "retention_ua"])
        for rows in range(64):
            currents = [1e6 * mean_current(data, retain, rows, wake_cycles, active_s, period_s) for retain in (False, True)]
            writer.writerow([rows] + [f"{value:.4f}" for value in currents])
    retention = {
        "model": mean_current(data, True, *SEQUENCER_PATTERN),
        "transistors": data["sequencer_idd_a"],
    }

    # HOLD ERROR AGAINST AGE
    drift = hold_drift(data)
    ages = np.linspace(0.0, AGE_LIMIT_S, 11)
    pgh, vbuf = hold_error(drift, data["hold_gain"], ages)
    with open(folder / "hold_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["age_us", "pgh_mv", "vbuf_mv"])
        for age_us, pgh_mv, vbuf_mv in zip(1e6 * ages, 1000 * pgh + 0.0, 1000 * vbuf + 0.0):
            writer.writerow([f"{age_us:.0f}", f"{pgh_mv:.6f}", f"{vbuf_mv:.6f}"])

    parameters = {key: value for key, value in data.items() if np.isscalar(value)}
    parameters["sigmas"] = sigmas(data["matched"])
    parameters["temp_c"] = temp
    (folder / "model.json").write_text(json.dumps(parameters, indent=1, sort_keys=True))

    print(f"curve_err_mv = {1000 * curve_error(predicted, data['macro_vref']):.4f}")
    print(f"curve_drift_mv = {1000 * (predicted.max() - predicted.min()):.4f}")
    for name, value in run.items():
        print(f"{name} = {value:.4f}")
    print(f"idd_mean_ua = {1e6 * mean_current(data, False, 0, wake_cycles, active_s, period_s):.4f}")
    for name in ("ready_err_max_mv", "ready_err_mean_mv", "settle_max_us"):
        print(f"warm_{name} = {warm[name]:.4f}")
    # An estimate from .noise of the settled macro, 1 kHz to 10 MHz. The run is clocked, which .noise can't see.
    print(f"vbuf_noise_uv = {data['vbuf_noise_uv']:.2f}")

    print(f"idd_plain_ua = {1e6 * data['idd_plain_a']:.4f}")
    print(f"idd_hold_ua = {1e6 * data['idd_hold_a']:.4f}")
    print(f"idd_warm_ua = {1e6 * data['idd_warm_a']:.4f}")
    print(f"idd_pd_na = {1e9 * data['supply_pd_a']:.4f}")
    for kind in ("plain", "hold", "warm", "cold"):
        print(f"wake_charge_{kind}_pc = {1e12 * wake_charge(data, kind, wake_cycles, active_s):.4f}")
    print(f"idd_mean_retention_ua = {1e6 * mean_current(data, True, RETENTION_ROWS, wake_cycles, active_s, period_s):.4f}")
    print(f"idd_mean_retention_rows0_ua = {1e6 * mean_current(data, True, 0, wake_cycles, active_s, period_s):.4f}")
    print(f"retention_idd_model_ua = {1e6 * retention['model']:.4f}")
    print(f"retention_idd_transistors_ua = {1e6 * retention['transistors']:.4f}")
    print(f"retention_current_err_pct = {error_pct(retention['model'], retention['transistors']):.4f}")
    print(f"hold_drift_mv_per_ms = {drift:.4g}")
    print(f"hold_gain = {data['hold_gain']:.4f}")
    print(f"hold_droop_mv = {1000 * abs(hold_error(drift, data['hold_gain'], AGE_LIMIT_S)[1]):.4g}")


if __name__ == "__main__":
    main()
