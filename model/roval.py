import argparse
import csv
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

import blocks as benches

CLOCK_S = 50e-9  # 20 MHz sequencer clock
SETTLE_CYCLES = 8  # READY after BOOST falls
SIGNAL_MV = 7.0  # wake and READY error limit
MIRROR_RATIO = 8  # 8:1 mirror, and 8 pnp around the unit
PNP_COUNT = 8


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
        """Output copy's current at its drain over the 1x unit's at its own (finding R5)."""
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

    The core's own response is taken from the release bench as it is, both its start and the bump
    that the follower's tail step leaves on VREF once BOOST falls. While BOOST is high the follower
    has its boosted slew rate, bandwidth and offset. When BOOST falls, the boost current decays with
    the bench's time constant, and the offset and bandwidth follow it.
    """

    def __init__(self, data):
        time = np.asarray(data["release_t"]) - data["release_at_s"]
        core = np.asarray(data["release_vref"])
        boost_at = data["boost_at_s"] - data["release_at_s"]
        self.core_final = float(data["release_vref_final"])
        keep = (time >= 0) & (time <= boost_at)
        self.core_time = time[keep]
        self.core_shape = core[keep] / self.core_final
        after = time >= boost_at
        self.bump_time = time[after] - boost_at
        self.bump_shape = core[after] / self.core_final - 1
        self.slew = {mode: data[f"follower_slew_{mode}_v_per_s"] for mode in ("normal", "boost")}
        self.tau = {mode: 1 / (2 * math.pi * data[f"follower_f3db_{mode}_hz"]) for mode in ("normal", "boost")}
        self.offset = {mode: data[f"follower_offset_{mode}_v"] for mode in ("normal", "boost")}
        self.decay = data["boost_decay_s"]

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


# FRAMES

def frame_current(data, wake_cycles, active_s, period_s):
    """Mean supply current of one row: start-up charge, boosted, fading and settled current, then leakage."""
    boost_s = (1.5 + wake_cycles) * CLOCK_S
    boosted, settled, decay = data["supply_boost_a"], data["supply_normal_a"], data["boost_decay_s"]
    after = active_s - boost_s
    charge = (data["start_charge_c"] + boosted * boost_s + settled * after
              + (boosted - settled) * decay * (1 - math.exp(-after / decay))
              + data["supply_pd_a"] * (period_s - active_s))
    return charge / period_s


def frames(model, data, temp, wake_cycles, active_s, period_s, count, seed):
    """Duty-cycled rows of dice drawn from the mismatch sigmas, each released at a random clock phase."""
    if not 0 <= wake_cycles <= 63:
        raise ValueError("wake_cycles is a 6-bit value")
    generator = np.random.default_rng(seed)
    errors = draw(sigmas(data["matched"]), count, generator)
    core_final = vref(model, temp, errors["core_offset_v"], errors["ratio"], errors["copy"], errors["diode_v"])
    nominal = float(vref(model, temp))
    wake = Wake(data)
    core_final = core_final * wake.core_final / nominal  # the release bench's final level, moved by each draw
    phase = generator.uniform(0.0, CLOCK_S, count)
    boost_at = phase + (1 + wake_cycles) * CLOCK_S
    ready_at = boost_at + SETTLE_CYCLES * CLOCK_S
    if np.any(ready_at >= active_s):
        raise ValueError("READY comes after the end of the active time")
    final, ready_error, settle = wake.response(core_final, errors["follower_offset_v"], boost_at, ready_at, active_s)
    return {
        "vbuf_mean_mv": 1000 * float(np.mean(final)),
        "vbuf_sigma_mv": 1000 * float(np.std(final, ddof=1)),
        "ready_err_max_mv": 1000 * float(ready_error.max()),
        "ready_err_mean_mv": 1000 * float(ready_error.mean()),
        "settle_max_us": 1e6 * float(settle.max()),
        "idd_mean_ua": 1e6 * frame_current(data, wake_cycles, active_s, period_s),
    }


# FITS FROM THE RELEASE BENCH

RELEASE_AT_S = 1e-6  # PD falls in the release bench
BOOST_AT_S = 3.2e-6  # BOOST falls in the release bench


def release_figures(data):
    """Levels, start-up charge and the boost current's decay, read from the release bench."""
    time, core, supply = (np.asarray(data[key]) for key in ("release_t", "release_vref", "release_supply"))
    if time[-1] < BOOST_AT_S + 6e-6:
        raise ValueError("the release bench ends before the boost current has decayed")

    def mean(start, stop, values):
        keep = (time >= start) & (time <= stop)
        if keep.sum() < 3:
            raise ValueError(f"too few release points between {start} and {stop}")
        return float(np.mean(values[keep]))

    found = {
        "release_at_s": RELEASE_AT_S,
        "boost_at_s": BOOST_AT_S,
        "supply_pd_a": mean(0.5e-6, RELEASE_AT_S, supply),
        "release_vref_final": mean(time[-1] - 0.5e-6, time[-1], core),
    }
    early = (time >= RELEASE_AT_S) & (time <= BOOST_AT_S)
    found["start_charge_c"] = float(np.trapezoid(supply[early] - data["supply_boost_a"], time[early]))

    # The excess over the settled current falls as exp(-t / decay) once the sink has taken over.
    excess = supply - mean(time[-1] - 0.5e-6, time[-1], supply)
    window = (time >= BOOST_AT_S + 0.8e-6) & (time <= BOOST_AT_S + 3.8e-6) & (excess > 0)
    if window.sum() < 10:
        raise ValueError("the boost current's decay has too few points to fit")
    slope = np.polyfit(time[window], np.log(excess[window]), 1)[0]
    if slope >= 0:
        raise ValueError("the boost current does not decay after BOOST falls")
    found["boost_decay_s"] = -1 / slope
    return found


# BENCH

def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="ROVAL model bench at one corner")
    parser.add_argument("--period-us", type=float, default=20.0, help="row period")
    parser.add_argument("--active-us", type=float, default=8.0, help="time from release to power-down")
    parser.add_argument("--wake-cycles", type=int, default=40)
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

    run = frames(model, data, temp, arguments.wake_cycles, 1e-6 * arguments.active_us,
                 1e-6 * arguments.period_us, arguments.frames, seed)
    parameters = {key: value for key, value in data.items() if np.isscalar(value)}
    parameters["sigmas"] = sigmas(data["matched"])
    parameters["temp_c"] = temp
    (folder / "model.json").write_text(json.dumps(parameters, indent=1, sort_keys=True))

    print(f"curve_err_mv = {1000 * curve_error(predicted, data['macro_vref']):.4f}")
    print(f"curve_drift_mv = {1000 * (predicted.max() - predicted.min()):.4f}")
    for name, value in run.items():
        print(f"{name} = {value:.4f}")
    # An estimate from .noise of the settled macro, 1 kHz to 10 MHz. The run is clocked, which .noise can't see.
    print(f"vbuf_noise_uv = {data['vbuf_noise_uv']:.2f}")


if __name__ == "__main__":
    main()
