import argparse
import csv
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import roval  # noqa: E402

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
LOADS_PF = (1, 10, 20)
SAMPLES = 30  # mismatch samples of the offset bench
VDD = 1.8  # supply of the wake bench at typ
BAND_MV = 7.0  # VBUF error limit at READY
SIZE = (6.4, 4.0)  # inches at 100 dpi
DPI = 100


class DataError(RuntimeError):
    pass


# READERS

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise DataError(f"{path}: missing") from None
    except IsADirectoryError:
        raise DataError(f"{path}: a folder, not a file") from None


def number(text, where):
    """A finite float, or an error that names the file and line."""
    try:
        return blocks.finite(text, where)
    except blocks.BenchError as error:
        raise DataError(str(error)) from None


def read_wrdata(path, count):
    """Scale and vectors of an ngspice wrdata file of count real vectors, each column pair sharing one scale."""
    try:
        data = blocks.table(path, count)
    except blocks.BenchError as error:
        raise DataError(str(error)) from None
    if len(data) < 2:
        raise DataError(f"{path}: {len(data)} rows, too few to draw")

    # A rerun appended to the same file, or a stepped sweep, shows up as a scale that falls back.
    scale = data[:, 0].tolist()
    for index in range(1, len(scale)):
        if scale[index] <= scale[index - 1]:
            raise DataError(f"{path}: the scale falls back after row {index}, so the file holds more than one sweep")
    return scale, [data[:, index + 1].tolist() for index in range(count)]


def read_curve(path):
    """Columns of the model bench's curve.csv, by name."""
    return read_columns(path, ("temp_c", "transistors_mv", "model_mv"))


def read_refresh(path):
    """Columns of the model bench's idd_refresh.csv, one row for every refresh_rows from 0 to 63."""
    columns = read_columns(path, ("refresh_rows", "plain_ua", "retention_ua"))
    if columns["refresh_rows"] != list(range(64)):
        raise DataError(f"{path}: refresh_rows does not run from 0 to 63")
    return columns


def read_columns(path, names):
    """Named columns of a CSV file, every one of them in every row."""
    reader = csv.DictReader(read_text(path).splitlines())
    missing = [name for name in names if name not in (reader.fieldnames or [])]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for line_number, row in enumerate(reader, 2):
        for name in names:
            columns[name].append(number(row[name], f"{path}:{line_number}"))
    rows = len(columns[names[0]])
    if rows < 2:
        raise DataError(f"{path}: {rows} rows, too few to draw")
    return columns


def read_printed(path, name):
    """The last 'name = value' that ngspice printed in a log."""
    try:
        return blocks.printed(read_text(path), name)
    except blocks.BenchError as error:
        raise DataError(f"{path}: {error}") from None


def read_parameters(path, keys):
    """The model's scalar parameters from model.json, checked for the keys that are used."""
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise DataError(f"{path}: not a table of parameters")
    for key in keys:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DataError(f"{path}: {key} is {'missing' if value is None else repr(value)}")
    return data


def read_samples(folder, count):
    """VBUF in mV of every mismatch sample at typ."""
    values = [read_printed(folder / f"typ_sample_{index}" / "run.log", "vbuf_mv") for index in range(1, count + 1)]
    if (folder / f"typ_sample_{count + 1}").exists():
        raise DataError(f"{folder}: more than {count} samples, so the histogram would leave some out")
    return values


# MEASURES

def crossings(time, values, level, rising):
    """Every time where values pass through level in one direction, interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def first_rise(time, values, level):
    """Time where values first rise through level, interpolated."""
    rises = crossings(time, values, level, True)
    return rises[0] if rises else None


def hold_row(time, pd, core, level):
    """Release and power-down of the first whole row in which CORE stays low, or None."""
    downs = crossings(time, pd, level, True)
    for release in crossings(time, pd, level, False):
        down = next((value for value in downs if value > release), None)
        if down is None:
            return None
        inside = [value for moment, value in zip(time, core) if release <= moment <= down]
        if inside and max(inside) < level:
            return release, down
    return None


def unity_crossing(frequency, gain_db, phase_deg):
    """Frequency and phase where the loop gain first falls through 0 dB, interpolated in log frequency."""
    for index in range(1, len(gain_db)):
        if gain_db[index - 1] >= 0 > gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
            return 10 ** (low + share * (high - low)), phase
    return None


def mean_and_sigma(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# RUN FOLDER

def gather(run):
    """Every series that the plots need, read and checked before any PNG is written."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise DataError(f"{spec}: missing, so {run} is not a sign-off run folder")

    curves = {corner: read_curve(spec / "model" / corner / "curve.csv") for corner in CORNERS}

    wake_path = spec / "wake" / "typ" / "wake.dat"
    time, (pd, boost, ready, vbuf) = read_wrdata(wake_path, 4)
    ready_at = first_rise(time, ready, VDD / 2)
    if ready_at is None:
        raise DataError(f"{wake_path}: READY never rises")
    wake = {"time": time, "pd": pd, "boost": boost, "ready": ready, "vbuf": vbuf, "ready_at": ready_at}

    loops = {}
    for load in LOADS_PF:
        path = spec / "follower_loop" / f"typ_cload_{load}p" / "loop.dat"
        frequency, (gain_db, phase_deg) = read_wrdata(path, 2)
        crossing = unity_crossing(frequency, gain_db, phase_deg)
        if crossing is None:
            raise DataError(f"{path}: the loop gain never falls through 0 dB")
        loops[load] = {"frequency": frequency, "gain_db": gain_db, "phase_deg": phase_deg, "crossing": crossing}

    samples = read_samples(spec / "offset", SAMPLES)

    defaults = roval.parse_arguments([])
    refresh = read_refresh(spec / "model" / "typ" / "idd_refresh.csv")
    refresh.update(period_us=defaults.period_us, active_us=defaults.active_us, wake_cycles=defaults.wake_cycles)

    return {"curves": curves, "wake": wake, "loops": loops, "samples": samples, "supply": supply_curves(spec / "model"),
            "refresh": refresh, "hold": hold_trace(spec / "retention" / "typ" / "retention.dat"),
            "warm": warm_traces(spec / "warm" / "typ" / "warm.dat")}


def supply_curves(folder):
    """Mean supply current against row period at every corner, from the model's plain-mode equation."""
    defaults = roval.parse_arguments([])
    keys = ("idd_plain_a", "boost_plain_a", "decay_plain_s", "start_plain_c", "supply_pd_a", "boost_bench_s")
    periods_us = [10 * 20 ** (index / 99) for index in range(100)]
    curves = {"active_us": defaults.active_us, "wake_cycles": defaults.wake_cycles, "period_us": periods_us}
    for corner in CORNERS:
        data = read_parameters(folder / corner / "model.json", keys)
        curves[corner] = [1e6 * roval.mean_current(data, False, 0, defaults.wake_cycles, 1e-6 * defaults.active_us,
                                                   1e-6 * period) for period in periods_us]
    return curves


def hold_trace(path):
    """The first hold row of the retention bench, with 0.5 us of power-down on either side."""
    time, (pd, core, sample, ready, vbuf, supply) = read_wrdata(path, 6)
    row = hold_row(time, pd, core, VDD / 2)
    if row is None:
        raise DataError(f"{path}: no whole row with CORE low")
    release, down = row
    ready_at = next((value for value in crossings(time, ready, VDD / 2, True) if release < value < down), None)
    if ready_at is None:
        raise DataError(f"{path}: READY never rises in the hold row")
    series = {"pd": pd, "core": core, "sample": sample, "ready": ready, "vbuf": vbuf,
              "supply": [-value for value in supply]}  # i(vdd) flows into the source
    trace = clip(time, series, release, release - 0.5e-6, down + 0.5e-6)
    trace.update(release=release, ready_at=ready_at)
    return trace


def clip(time, series, release, start, stop):
    """The named series from start to stop, on a time axis from the release."""
    keep = [index for index, moment in enumerate(time) if start <= moment <= stop]
    trace = {"time": [time[index] - release for index in keep]}
    for name, values in series.items():
        trace[name] = [values[index] for index in keep]
    return trace


def row_kind(time, core, sample, release):
    """cold, warm or hold, from CORE and SAMPLE 0.1 us after a release."""
    moment = release + 0.1e-6
    index = next((index for index, value in enumerate(time) if value >= moment), None)
    if index is None:
        return None
    levels = (core[index] > VDD / 2, sample[index] > VDD / 2)
    return {(True, True): "cold", (True, False): "warm", (False, False): "hold"}.get(levels)


def warm_traces(path):
    """The first cold row and the first warm refresh row of the warm bench, each from 0.3 us before
    its release to its power-down, on a time axis from the release."""
    time, (pd, core, sample, ready, vbuf, _, _) = read_wrdata(path, 7)
    downs = crossings(time, pd, VDD / 2, True)
    rises = crossings(time, ready, VDD / 2, True)
    traces = {}
    for release in crossings(time, pd, VDD / 2, False):
        kind = row_kind(time, core, sample, release)
        down = next((value for value in downs if value > release), None)
        if kind not in ("cold", "warm") or kind in traces or down is None:
            continue
        ready_at = next((value for value in rises if release < value < down), None)
        if ready_at is None:
            raise DataError(f"{path}: READY never rises in the {kind} row")
        series = {"pd": pd, "core": core, "sample": sample, "ready": ready, "vbuf": vbuf}
        traces[kind] = clip(time, series, release, release - 0.3e-6, down)
        traces[kind]["ready_at"] = ready_at - release
    missing = [kind for kind in ("cold", "warm") if kind not in traces]
    if missing:
        raise DataError(f"{path}: no whole {' or '.join(missing)} row")
    return traces


# PLOTS

def plot_vref(pyplot, curves):
    figure, axes = pyplot.subplots(figsize=SIZE, layout="constrained")
    for corner in CORNERS:
        curve = curves[corner]
        axes.plot(curve["temp_c"], curve["transistors_mv"], color=COLOURS[corner], label=f"{corner}, transistors")
        axes.plot(curve["temp_c"], curve["model_mv"], color=COLOURS[corner], linestyle="--", label=f"{corner}, model")
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF against temperature")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small", ncol=3, loc="best")
    return figure


def stack_logic(axes, time_us, traces, names, title):
    """Logic traces stacked one above the other, each scaled to the supply."""
    for offset, name in enumerate(reversed(names)):
        axes.plot(time_us, [offset * 1.5 + value / VDD for value in traces[name.lower()]], color="black", linewidth=1)
    axes.set_yticks([offset * 1.5 + 0.5 for offset in range(len(names))], list(reversed(names)))
    axes.set_ylim(-0.3, 1.5 * len(names) - 0.2)
    axes.tick_params(axis="y", length=0)
    axes.set_title(title)


def plot_wake(pyplot, wake):
    figure, (logic, analog) = pyplot.subplots(2, 1, sharex=True, figsize=SIZE, layout="constrained",
                                              gridspec_kw={"height_ratios": [1, 2]})
    time_us = [1e6 * value for value in wake["time"]]
    ready_us = 1e6 * wake["ready_at"]

    stack_logic(logic, time_us, wake, ("PD", "BOOST", "READY"), "Wake at typ, 10 pF")

    vbuf_mv = [1e3 * value for value in wake["vbuf"]]
    final = vbuf_mv[-1]
    analog.plot(time_us, vbuf_mv, color="tab:blue", label="VBUF")
    analog.axhspan(final - BAND_MV, final + BAND_MV, color="tab:green", alpha=0.25,
                   label=f"final {final:.1f} mV ± {BAND_MV:g} mV")
    for axes in (logic, analog):
        axes.axvline(ready_us, color="tab:red", linestyle="--", linewidth=1)
    analog.plot([], [], color="tab:red", linestyle="--", linewidth=1, label=f"READY rises, {ready_us:.2f} us")
    analog.set_xlabel("Time (us)")
    analog.set_ylabel("VBUF (mV)")
    analog.grid(alpha=0.3)
    analog.legend(fontsize="small", loc="lower right")
    return figure


def plot_loop(pyplot, loops):
    figure, (magnitude, phase) = pyplot.subplots(2, 1, sharex=True, figsize=SIZE, layout="constrained")
    colours = ("tab:blue", "tab:orange", "tab:green")
    for colour, load in zip(colours, LOADS_PF):
        loop = loops[load]
        crossing_hz, crossing_deg = loop["crossing"]
        label = f"{load} pF, {crossing_hz / 1e6:.2f} MHz, {180 + crossing_deg:.0f}° margin"
        magnitude.semilogx(loop["frequency"], loop["gain_db"], color=colour, label=label)
        phase.semilogx(loop["frequency"], loop["phase_deg"], color=colour)
        magnitude.plot(crossing_hz, 0, "o", color=colour, markersize=5)
        phase.plot(crossing_hz, crossing_deg, "o", color=colour, markersize=5)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("Loop gain (dB)")
    magnitude.set_title("Follower loop at typ, boost off")
    magnitude.legend(fontsize="small", loc="lower left")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
    return figure


def plot_histogram(pyplot, samples):
    mean, sigma = mean_and_sigma(samples)
    figure, axes = pyplot.subplots(figsize=SIZE, layout="constrained")
    axes.hist(samples, bins=10, color="tab:blue", edgecolor="white", label=f"{len(samples)} samples")
    axes.axvline(mean, color="black", linestyle="--", label=f"mean {mean:.2f} mV, sigma {sigma:.2f} mV")
    axes.set_xlabel("VBUF (mV)")
    axes.set_ylabel("Samples")
    axes.set_title("VBUF under mismatch at typ")
    axes.legend(fontsize="small")
    return figure


def plot_supply(pyplot, supply):
    from matplotlib.ticker import FormatStrFormatter, LogLocator, NullFormatter

    figure, axes = pyplot.subplots(figsize=SIZE, layout="constrained")
    for corner in CORNERS:
        axes.loglog(supply["period_us"], supply[corner], color=COLOURS[corner], label=corner)
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
        axis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Row period (us)")
    axes.set_ylabel("Mean supply current (uA)")
    axes.set_title(f"Supply current, {supply['active_us']:g} us active, {supply['wake_cycles']} wake cycles")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize="small")
    return figure


def plot_refresh(pyplot, refresh):
    figure, axes = pyplot.subplots(figsize=SIZE, layout="constrained")
    axes.plot(refresh["refresh_rows"], refresh["plain_ua"], color="tab:blue", label="plain")
    axes.plot(refresh["refresh_rows"], refresh["retention_ua"], color="tab:orange", label="retention")
    axes.set_xlim(0, 63)
    axes.set_ylim(0, 1.1 * max(refresh["plain_ua"] + refresh["retention_ua"]))
    axes.set_xlabel("refresh_rows")
    axes.set_ylabel("Mean supply current (uA)")
    axes.set_title(f"Supply current at typ, {refresh['period_us']:g} us rows, {refresh['active_us']:g} us active, "
                   f"{refresh['wake_cycles']} wake cycles", fontsize="medium")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small")
    return figure


def plot_hold(pyplot, hold):
    figure, (logic, analog, current) = pyplot.subplots(3, 1, sharex=True, figsize=(6.4, 5.0), layout="constrained",
                                                       gridspec_kw={"height_ratios": [1.3, 1.5, 1]})
    time_us = [1e6 * value for value in hold["time"]]
    ready_us = 1e6 * (hold["ready_at"] - hold["release"])

    stack_logic(logic, time_us, hold, ("PD", "CORE", "SAMPLE", "READY"), "Hold row at typ, 10 pF")

    analog.plot(time_us, [1e3 * value for value in hold["vbuf"]], color="tab:blue")
    analog.set_ylabel("VBUF (mV)")
    current.plot(time_us, [1e6 * value for value in hold["supply"]], color="tab:purple")
    current.set_ylabel("IDD (uA)")
    current.set_xlabel("Time from release (us)")
    for axes in (logic, analog, current):
        axes.axvline(ready_us, color="tab:red", linestyle="--", linewidth=1)
    for axes in (analog, current):
        axes.grid(alpha=0.3)
    analog.plot([], [], color="tab:red", linestyle="--", linewidth=1, label=f"READY rises, {ready_us:.2f} us")
    analog.legend(fontsize="small", loc="lower right")
    return figure


def plot_warm(pyplot, traces):
    figure, (logic, analog) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), layout="constrained",
                                              gridspec_kw={"height_ratios": [1.3, 2]})
    warm = traces["warm"]
    stack_logic(logic, [1e6 * value for value in warm["time"]], warm, ("PD", "CORE", "SAMPLE", "READY"),
                "Warm refresh row against a cold row at typ, 10 pF")
    colours = {"cold": "tab:grey", "warm": "tab:blue"}
    for kind in ("cold", "warm"):
        trace = traces[kind]
        ready_us = 1e6 * trace["ready_at"]
        analog.plot([1e6 * value for value in trace["time"]], [1e3 * value for value in trace["vbuf"]],
                    color=colours[kind], label=f"{kind} row, READY at {ready_us:.2f} us")
        analog.axvline(ready_us, color=colours[kind], linestyle="--", linewidth=1)
    logic.axvline(1e6 * warm["ready_at"], color=colours["warm"], linestyle="--", linewidth=1)
    final = 1e3 * warm["vbuf"][-1]
    analog.axhspan(final - BAND_MV, final + BAND_MV, color="tab:green", alpha=0.25, label=f"warm final ± {BAND_MV:g} mV")
    analog.set_ylim(final - 60, final + 140)
    analog.set_xlim(-0.3, 4)
    analog.set_xlabel("Time from release (us)")
    analog.set_ylabel("VBUF (mV)")
    analog.grid(alpha=0.3)
    analog.legend(fontsize="small", loc="upper right")
    return figure


def draw(data, output):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    output.mkdir(parents=True, exist_ok=True)
    plots = (
        ("vref_temp.png", plot_vref, data["curves"]),
        ("wake.png", plot_wake, data["wake"]),
        ("follower_loop.png", plot_loop, data["loops"]),
        ("vbuf_hist.png", plot_histogram, data["samples"]),
        ("idd_period.png", plot_supply, data["supply"]),
        ("idd_refresh.png", plot_refresh, data["refresh"]),
        ("hold_row.png", plot_hold, data["hold"]),
        ("warm_row.png", plot_warm, data["warm"]),
    )
    for name, plot, series in plots:
        figure = plot(pyplot, series)
        path = output / name
        figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py"})
        pyplot.close(figure)
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run folder")
    parser.add_argument("run", type=Path, help="run folder, with spec/ beneath it")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        data = gather(arguments.run)
    except DataError as error:
        sys.exit(f"plots: {error}")
    draw(data, arguments.output)


if __name__ == "__main__":
    main()
