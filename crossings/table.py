#!/usr/bin/env python3
import argparse
import datetime
import pathlib
import re
import subprocess
import sys
import tomllib

ROW = re.compile(r"row (?P<name>[\w.+-]+), (?P<status>met|missed|measured|not measured)(?: on the schematic)?: (?P<text>.*)")
FIGURE = re.compile(r"(?P<value>[-+0-9.eE]+)(?: \S+)? \([^)]*\) at (?P<where>[^;]+)(?:;.*)?$")
SCHEMATIC = re.compile(r"^Not a sign-off\. (?:Schematic of (?P<cells>[^;]+)|[^;]*);")


def load_rows(config):
    """The crossings configuration, its rows checked against signoff/roval.toml and its lock."""
    crossings = tomllib.loads(config.read_text())
    project = tomllib.loads(pathlib.Path("signoff/roval.toml").read_text())
    locked = tomllib.loads(pathlib.Path(project["include"]).read_text())
    known = {row["name"]: row for row in locked["spec"] + project["spec"]}

    # A layout key added to signoff/roval.toml must reach the crossings too, or they judge a stale netlist.
    # Only the layout's path may differ, because the crossings read their own copy of it.
    def drawn(cells):
        return [{key: value for key, value in cell.items() if key != "layout"} | {"drawn": "layout" in cell} for cell in cells]

    for key in ("library", "spice"):
        if crossings.get(key) != project.get(key):
            sys.exit(f"crossings: [{key}] differs from signoff/roval.toml")
    if drawn(crossings.get("cell", [])) != drawn(project.get("cell", [])):
        sys.exit("crossings: [[cell]] differs from signoff/roval.toml")

    for row in crossings["spec"]:
        original = known.get(row["name"])
        if original is None:
            sys.exit(f"crossings: row {row['name']} is in no configuration of signoff/")
        for key in ("figure", "min", "max", "unit", "at"):
            if row.get(key) != original.get(key):
                sys.exit(f"crossings: row {row['name']} differs from its signoff/ copy in {key}")
        row["signoff_corners"] = original.get("corners")
    return crossings


def read_run(folder, bench, corner):
    """Results that one bench printed at one crossing, by row name, and the cells it ran as schematics."""
    log = folder / f"{bench}.{corner}.log"
    status = folder / f"{bench}.{corner}.status"
    if not log.exists() or not status.exists():
        return {}, None, "not run"

    results, schematic = {}, None
    for line in log.read_text(errors="replace").splitlines():
        if found := ROW.fullmatch(line.strip()):
            results[found["name"]] = (found["status"], found["text"])
        elif found := SCHEMATIC.match(line.strip()):
            # signoff lists the cells in no fixed order, so runs are compared as sets
            schematic = frozenset(cell for cell in (found["cells"] or "").split(", ") if cell)
    code = status.read_text().strip()
    return results, schematic, "" if code == "0" else f"signoff exited {code or 'without a status'}"


def judge(row, corner, printed, exit_note):
    """Table cell for one row at one crossing, and whether it failed."""
    if row["name"] not in printed:
        return "failed: no row in the log" + f" ({exit_note})" * bool(exit_note), True

    status, text = printed[row["name"]]
    figure = FIGURE.match(text)
    if status == "not measured" or figure is None:
        return f"failed: {text[:60] or 'no figure'}", True
    if figure["where"].split()[0] != corner:
        return f"failed: judged at {figure['where']}", True

    value = float(figure["value"])
    detail = " ".join(figure["where"].split()[1:])
    cell = f"{value:.4g} {status}" + f" ({detail})" * bool(detail)
    return cell, status != "met"


def git(*words):
    try:
        return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def passives(corner):
    if "res" not in corner:
        return "nominal R and C"
    return f"R {corner['res']}, C {corner['cap']}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config", type=pathlib.Path)
    parser.add_argument("runs", type=pathlib.Path, nargs="?")
    parser.add_argument("output", type=pathlib.Path, nargs="?")
    parser.add_argument("--check", action="store_true", help="compare the configuration with signoff/ and stop")
    args = parser.parse_args()

    config = load_rows(args.config)
    if args.check:
        return 0
    if args.output is None:
        parser.error("the runs folder and the output file are needed")
    corners, rows = config["corner"], config["spec"]
    library = config["library"]["cells"]
    extraction = {cell["name"]: cell.get("parasitics") for cell in config.get("cell", [])}
    benches = sorted({row["figure"].split(".")[0] for row in rows})

    # READ EVERY RUN
    cells, failures, schematics = {}, [], set()
    for corner in corners:
        name = corner["name"]
        for bench in benches:
            printed, schematic, exit_note = read_run(args.runs, bench, name)
            if schematic is not None:
                schematics.add(schematic)
            for row in rows:
                if row["figure"].split(".")[0] != bench:
                    continue
                cell, failed = judge(row, name, printed, exit_note)
                if exit_note and not failed:
                    cell, failed = f"failed: {exit_note}", True
                if failed:
                    text = printed[row["name"]][1] + f" ({exit_note})" * bool(exit_note) if row["name"] in printed else cell
                    failures.append(f"{row['name']} at {name}: {text}")
                cells[row["name"], name] = cell

    # PROVENANCE
    commit = (git("rev-parse", "--short", "HEAD") or "unknown (not a git checkout)").strip()
    changed = [line.split(maxsplit=1)[1] for line in (git("status", "--porcelain", "--untracked-files=no") or "").splitlines()]
    state = f"commit {commit}" + (f", with uncommitted changes to {', '.join(changed)}" if changed else "")
    if len(schematics) == 1:
        listed = schematics.pop()
        plain = [cell for cell in library if cell in listed]
        drawn = [cell + " (capacitance only)" * (extraction.get(cell) == "c") for cell in library if cell not in plain]
        netlist = f"Schematic cells, with estimated wire loads and junction areas: {', '.join(plain) or 'none'}. "
        netlist += f"Cells simulated from their extracted layout: {', '.join(drawn) or 'none'}"
    else:
        netlist = "The runs did not agree on which cells were schematics, or printed nothing, so each run's log must be read"

    # WRITE THE NOTE
    lines = [
        "Corner crossings",
        "================",
        "",
        f"This file is generated by ``crossings/table.py`` when ``make crossings`` runs, and must not be edited by hand. "
        f"It was made on {datetime.date.today().isoformat()} from {state}.",
        "",
        "We run each block's shortest testbench once at the crossings of process, supply and temperature that the "
        "specification's ranges allow beyond the three locked corners. The rows, figures and limits are those of the "
        "locked table and of the project's own rows. "
        f"{netlist}.",
        "",
        "Crossings:",
        "",
    ]
    lines += [f"- {corner['name']}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives(corner)}" for corner in corners]

    restricted = [f"{row['name']} ({', '.join(row['signoff_corners'])})" for row in rows if row.get("signoff_corners")]
    if restricted:
        lines += ["", f"Signoff judges these rows at some corners only, and they are judged at every crossing here: {', '.join(restricted)}."]

    lines += [
        "",
        "The drift testbench sweeps 0 to 85 C inside its deck, so its figure does not depend on the crossing's own temperature.",
        "",
        "Results",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - row",
        "     - limit",
    ]
    lines += [f"     - {corner['name']}" for corner in corners]
    for row in rows:
        lines += [f"   * - {row['name']}", f"     - {limit(row)}"]
        lines += [f"     - {cells[row['name'], corner['name']]}" for corner in corners]

    lines += ["", "Misses and failed runs", "----------------------", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    args.output.write_text("\n".join(lines) + "\n")

    print(f"crossings: {len(failures)} of {len(cells)} results missed or failed; wrote {args.output}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
