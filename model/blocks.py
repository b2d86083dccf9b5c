import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "model" / "benches"

TEMPS = np.arange(0.0, 86.0, 5.0)  # every block sweep, 0 to 85 C
COPIES = 40  # mismatch draws of each matched device

# MATCHED DEVICES
# name, model, kind, W, L (um), current (A), as drawn in the leaves
MATCHED = [
    ("pnp", "sky130_fd_pr__pnp_05v5_W3p40L3p40", "pnp", 0, 0, 1e-6),
    ("core_pair", "sky130_fd_pr__nfet_01v8_lvt", "n", 8, 8, 1e-6),
    ("core_load", "sky130_fd_pr__pfet_01v8_lvt", "p", 4, 8, 1e-6),
    ("mirror_unit", "sky130_fd_pr__pfet_01v8", "p", 4, 4, 1e-6),
    ("diode", "sky130_fd_pr__nfet_01v8", "n", 2, 9, 1e-6),
    ("follower_pair", "sky130_fd_pr__nfet_01v8_lvt", "n", 24, 4, 3.5e-6),
    ("follower_load", "sky130_fd_pr__pfet_01v8_lvt", "p", 6, 4, 3.5e-6),
]


# SEQUENCER
CLOCK_S = 50e-9  # 20 MHz sequencer clock
RTL = ROOT / "rtl" / "roval_seq.sv"

# localparam of the RTL, and the key that the model keeps its value under
TIMING = (
    ("START_CYCLES", "start_cycles"),  # warm row, SAMPLE rises on edge 2 + START_CYCLES
    ("SAMPLE_CYCLES", "sample_cycles"),
    ("COLD_CYCLES", "cold_settle_cycles"),  # cold row, SAMPLE falls on edge 2 + COLD + SAMPLE
    ("COLD_READY_EDGES", "cold_ready_edges"),  # least READY edge of a cold row
)

# CORE and SAMPLE of each row kind at release
ROW_PINS = {"plain": (1, 1), "hold": (0, 0), "warm": (1, 0), "cold": (1, 1)}

# rows of model/benches/sequencer.sp with refresh_rows = 1, the first after a reset
SEQUENCER_ROWS = ("cold", "hold", "warm", "hold")


def edge_time(edge, phase=0.5 * CLOCK_S):
    """Release to clock edge n, where the first edge comes phase after release."""
    return phase + (edge - 1) * CLOCK_S


# RELEASE ROWS
# name, kind, BOOST high after the release, in the order that the release bench runs them
RELEASE_ROWS = (
    ("first", "plain", True),
    ("plain_settled", "plain", False),
    ("plain", "plain", True),
    ("warm_settled", "warm", False),
    ("warm", "warm", True),
    ("hold_settled", "hold", False),
    ("hold", "hold", True),
)
FIRST_RELEASE_S = 1e-6
ROW_ACTIVE_S = 8e-6  # release to power-down
ROW_DOWN_S = 1e-6  # power-down between rows
FINAL_DOWN_S = 6e-6  # power-down after the last row, long enough to settle
RELEASE_BOOST_S = edge_time(2 + 40)  # wake_cycles = 40 at the mean clock phase
EDGE_S = 2e-9

# The sign-off runs use these settings, so the model's curve sees the same device cards.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    pass


# DECKS

def compose(template, names):
    """Fill a deck template's $NAME fields. An unfilled field is an error."""
    text = template
    for key, value in names.items():
        text = text.replace("$" + key, str(value))
    left = re.findall(r"\$[A-Z][A-Z_]+", text)
    if left:
        raise BenchError("deck field left unfilled: " + ", ".join(sorted(set(left))))
    return text


def inline(template):
    """Put the text of each included project bench file in place of its .include line, so that
    the probe names in it can be renamed with the deck's own."""
    def text(match):
        return (ROOT / "benches" / match.group(1)).read_text()
    return re.sub(r"^\.include \$ROOT/benches/(\S+)[ \t]*$", text, template, flags=re.M)


def flat_macro(netlist):
    """Whether the netlist's macro is the extracted one, a single flat subcircuit, rather than the
    schematic, which instantiates the leaves."""
    match = re.search(r"^\.subckt roval\s.*?^\.ends", Path(netlist).read_text(), re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{netlist} holds no subcircuit roval")
    return not re.search(r"^x\S*\s.*\sroval_\w+\s*$", match.group(0), re.M | re.I)


def flat_names(text):
    """Probe names into a leaf of the macro, x1.x2.n, as the extracted macro names that net: x1.x2_n."""
    return re.sub(r"\b(x\w+)\.(x\w+)\.(\w+)", r"\1.\2_\3", text)


def matched_netlist(copies):
    """Diode-connected copies of every matched device, each fed its own current."""
    lines = ["vdd vdd 0 {vdd}"]
    probes = []
    for name, model, kind, width, length, current in MATCHED:
        area = f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"
        for index in range(1, copies + 1):
            node = f"{name}{index}"
            if kind == "pnp":
                lines.append(f"x{node} 0 0 {node} {model}")
                lines.append(f"i{node} 0 {node} dc {{scale*{current}}}")
                probes.append(f"let {node} = v({node})")
            elif kind == "n":
                lines.append(f"x{node} {node} {node} 0 0 {model} w={width} l={length} {area}")
                lines.append(f"i{node} 0 {node} dc {{scale*{current}}}")
                probes.append(f"let {node} = v({node})")
            else:
                lines.append(f"x{node} {node} {node} vdd vdd {model} w={width} l={length} {area}")
                lines.append(f"i{node} {node} 0 dc {{scale*{current}}}")
                probes.append(f"let {node} = v(vdd) - v({node})")
    return "\n".join(lines), probes


def mismatch_header(header):
    """The corner's header with the kit's mismatch switched on."""
    text = Path(header).read_text()
    if ".param MC_MM_SWITCH=0" not in text:
        raise BenchError(f"{header} has no mismatch switch to turn on")
    return text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")


def release_schedule(timing):
    """Release, BOOST's fall, power-down and the end of the power-down after it, of every row of
    the release bench, and a warm row's sample window at the mean clock phase."""
    rows = []
    for index, (name, kind, boosted) in enumerate(RELEASE_ROWS):
        release = FIRST_RELEASE_S + index * (ROW_ACTIVE_S + ROW_DOWN_S)
        window = None
        if kind == "warm":
            opens = 2 + timing["start_cycles"]
            window = (release + edge_time(opens), release + edge_time(opens + timing["sample_cycles"]))
        rows.append({"name": name, "kind": kind, "release": release, "down": release + ROW_ACTIVE_S,
                     "end": release + ROW_ACTIVE_S + ROW_DOWN_S,
                     "boost": release + RELEASE_BOOST_S if boosted else release, "window": window})
    return rows


def pwl(rows, pin):
    """PWL points of pd, boost, core or sample over the rows, each edge EDGE_S long. PD and BOOST are
    high in power-down. CORE and SAMPLE take the next row's levels halfway through the power-down
    before it, as the sequencer sets them, and a warm row's SAMPLE is high over its window."""
    if pin not in ("pd", "boost", "core", "sample"):
        raise BenchError(f"no PWL for pin {pin}")
    high, low = "{vdd}", "0"
    targets = []
    for row in rows:
        if pin == "pd":
            targets += [(row["release"], low), (row["down"], high)]
        elif pin == "boost":
            targets += [(row["boost"], low), (row["down"], high)]
        else:
            core, sample = ROW_PINS[row["kind"]]
            targets.append((row["release"] - ROW_DOWN_S / 2, high if (core if pin == "core" else sample) else low))
            if pin == "sample" and row["window"]:
                targets += [(row["window"][0], high), (row["window"][1], low)]

    level = high
    points = [f"0 {level}"]
    for time, new_level in targets:
        if new_level != level:
            points.append(f"{time:.6g} {level} {time + EDGE_S:.6g} {new_level}")
            level = new_level
    return " ".join(points)


def sequencer_timing(text):
    """The fast wake's cycle counts from the sequencer's localparams. A name that is missing or set
    twice, or a value that is not a plain number, is an error, so a renamed or derived parameter
    stops the model rather than leaving it on stale timing."""
    code = re.sub(r"/\*.*?\*/|//[^\n]*", "", text, flags=re.S)
    found = {}
    for name, key in TIMING:
        values = re.findall(rf"\blocalparam\b[^;=]*?\b{name}\s*=\s*([^;,]+)[;,]", code)
        if len(values) != 1:
            raise BenchError(f"the sequencer RTL sets localparam {name} {len(values)} times, not once")
        number = re.fullmatch(r"(?:\d*\s*'[sS]?[dD]\s*)?(\d[\d_]*)", values[0].strip())
        if not number:
            raise BenchError(f"localparam {name} = {values[0].strip()} is not a plain number")
        found[key] = int(number.group(1).replace("_", ""))
    return found


def build_sequencer(folder, source=RTL):
    """Compile the sequencer's RTL into the run folder. A planted fault patches rtl/ in a copy of the
    project, so the copy's own RTL must be the one simulated, never build/rtl."""
    target = Path(folder) / "roval_seq.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(source)],
                            capture_output=True, text=True, timeout=300)
    (Path(folder) / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed on {source}; see {folder}/iverilog.log")
    return target


def harness(text, vvp):
    """The text of benches/sequencer.inc with d_cosim pointed at the run folder's own build of the RTL."""
    built = "$ROOT/build/rtl/roval_seq.vvp"
    if text.count(built) != 1:
        raise BenchError(f"benches/sequencer.inc names {built} {text.count(built)} times, not once")
    return text.replace(built, "./" + Path(vvp).name)


# RUNS

def run_deck(name, text, folder):
    """Run one deck in batch mode in the run folder and return its log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1200)
    log.write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"^\s*(Error|error):|simulation\(s\) aborted|doAnalyses: ", result.stdout + result.stderr, re.M)
    if failed:
        raise BenchError(f"ngspice failed on {deck}; see {log}")
    return result.stdout


def printed(log, name):
    """The value of 'name = number' in an ngspice log. The last one wins, and a missing one, or any
    such line that holds no finite number, is an error."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", log, re.M)
    if not values:
        raise BenchError(f"no value of {name} was printed")
    numbers = [finite(value.strip(), name) for value in values]
    return numbers[-1]


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{where}: not a number: {text!r}") from None
    if not np.isfinite(value):
        raise BenchError(f"{where}: not a finite number: {text!r}")
    return value


def table(path, columns):
    """Rows of a wrdata file: the scale, then each vector. Every row must hold finite numbers for all
    its vectors, each beside the same scale value."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 2 * columns:
            raise BenchError(f"{where}: {len(fields)} fields, expected {2 * columns}")
        values = [finite(field, where) for field in fields]
        if any(values[2 * k] != values[0] for k in range(columns)):
            raise BenchError(f"{where}: the vectors do not share one scale")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path} is empty")
    data = np.array(rows)
    return np.column_stack([data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)])


def sweep(path, temps=TEMPS):
    """A two-level DC sweep (x inner, temperature outer) as x and a value table of temp by x."""
    data = table(path, 1)
    if len(data) % len(temps):
        raise BenchError(f"{path}: {len(data)} rows do not split into {len(temps)} temperatures")
    points = len(data) // len(temps)
    x = data[:points, 0]
    for start in range(0, len(data), points):
        if not np.allclose(data[start:start + points, 0], x):
            raise BenchError(f"{path}: the inner sweep differs between temperatures")
    return x, data[:, 1].reshape(len(temps), points)


# BLOCK BENCHES

def simulate(header, netlist, folder):
    """Run every block bench at one corner and return what the model reads from them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    names = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "ROOT": ROOT}
    rename = flat_names if flat_macro(netlist) else str

    def deck(name, **extra):
        return rename(compose(inline((BENCHES / f"{name}.sp").read_text()), {**names, **extra}))

    timing = sequencer_timing(RTL.read_text())
    blocks = {"temps": TEMPS, **timing}

    run_deck("pnp", deck("pnp"), folder)
    blocks["pnp_ln_current"], blocks["pnp_veb"] = sweep(folder / "pnp.dat")

    run_deck("resistor", deck("resistor"), folder)
    resistor = table(folder / "resistor.dat", 1)
    if not np.allclose(resistor[:, 0], TEMPS):
        raise BenchError("resistor.dat: temperatures differ from the sweep")
    blocks["resistor_ohm"] = resistor[:, 1]

    run_deck("diode", deck("diode"), folder)
    blocks["diode_ln_current"], blocks["diode_vgs"] = sweep(folder / "diode.dat")

    run_deck("copy", deck("copy"), folder)
    blocks["drain_v"], blocks["copy_a"] = sweep(folder / "copy.dat")
    unit_drain_v, blocks["unit_a"] = sweep(folder / "unit.dat")
    if not np.allclose(unit_drain_v, blocks["drain_v"]):
        raise BenchError("copy.dat and unit.dat sweep different drain voltages")

    (folder / "header_mismatch.spice").write_text(mismatch_header(header))
    copies, probes = matched_netlist(COPIES)
    prints = "\n".join(probes) + "\nprint " + " ".join(line.split()[1] for line in probes)
    spreads = {}
    for label, head, scale in (("mismatch", folder / "header_mismatch.spice", 1.0),
                               ("nominal", header, 1.0), ("nominal_up", header, 1.05)):
        text = deck("mismatch", MISMATCH_HEADER=head, COPIES=copies + f"\n.param scale={scale}", PRINTS=prints)
        log = run_deck(label, text, folder)
        spreads[label] = {name: np.array([printed(log, f"{name}{index}") for index in range(1, COPIES + 1)])
                          for name, *_ in MATCHED}
    blocks["matched"] = {}
    for name, *_ in MATCHED:
        slope = (spreads["nominal_up"][name][0] - spreads["nominal"][name][0]) / np.log(1.05)
        blocks["matched"][name] = {"sigma_v": float(np.std(spreads["mismatch"][name], ddof=1)),
                                   "volts_per_ln_current": float(slope)}

    log = run_deck("macro", deck("macro"), folder)
    macro = table(folder / "macro.dat", 3)
    if not np.allclose(macro[:, 0], TEMPS):
        raise BenchError("macro.dat: temperatures differ from the sweep")
    blocks["macro_vref"], blocks["macro_va"], blocks["macro_vbuf"] = macro[:, 1], macro[:, 2], macro[:, 3]
    blocks["vbuf_noise_uv"] = printed(log, "vbuf_noise_uv")

    for mode, level in (("normal", "0"), ("boost", "{vdd}")):
        log = run_deck(f"follower_{mode}", deck("follower", BOOST=level), folder)
        blocks[f"follower_offset_{mode}_v"] = printed(log, "offset_mv") / 1000
        blocks[f"follower_f3db_{mode}_hz"] = printed(log, "f3db")
        blocks[f"follower_slew_{mode}_v_per_s"] = printed(log, "slew_v_per_us") * 1e6

    schedule = release_schedule(timing)
    fields = {f"{pin.upper()}_PWL": pwl(schedule, pin) for pin in ("pd", "boost", "core", "sample")}
    run_deck("release", deck("release", **fields, STOP=f"{schedule[-1]['down'] + FINAL_DOWN_S:.4g}"), folder)
    release = table(folder / "release.dat", 5)
    blocks["rows_t"], blocks["rows_vref"], blocks["rows_vbuf"], blocks["rows_supply"], *pins = release.T
    blocks["rows_core"], blocks["rows_sample"] = pins
    blocks["rows"] = schedule

    log = run_deck("hold", deck("hold"), folder)
    for name in ("row_a", "down_a", "row_f", "down_f", "gain"):
        blocks[f"hold_{name}"] = printed(log, f"hold_{name}")

    vvp = build_sequencer(folder)
    (folder / "sequencer.inc").write_text(harness((ROOT / "benches" / "sequencer.inc").read_text(), vvp))
    log = run_deck("sequencer", deck("sequencer", HARNESS=folder / "sequencer.inc"), folder)
    check_refresh_period(log)
    blocks["sequencer_idd_a"] = printed(log, "idd_mean_ua") * 1e-6
    return blocks


def check_refresh_period(log):
    """The sequencer bench's rows must be of the kinds above, read from CORE's and SAMPLE's levels
    just after each release as a share of the supply."""
    levels = [(printed(log, f"core_row{index}"), printed(log, f"sample_row{index}"))
              for index in range(1, len(SEQUENCER_ROWS) + 1)]
    expected = [ROW_PINS[kind] for kind in SEQUENCER_ROWS]
    if any(abs(level - want) > 0.05 for pair, pins in zip(levels, expected) for level, want in zip(pair, pins)):
        shown = ", ".join(f"{core:.2f}/{sample:.2f}" for core, sample in levels)
        raise BenchError(f"CORE/SAMPLE after each release of the sequencer bench were {shown}, "
                         f"not the rows {', '.join(SEQUENCER_ROWS)}")
