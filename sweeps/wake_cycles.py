#!/usr/bin/env python3
import argparse
import csv
import datetime
import fnmatch
import hashlib
import math
import pathlib
import re
import subprocess
import sys
import tomllib

CORNERS = ("typ", "slow", "fast")
SOURCES = ("signoff/roval.toml", "signoff/roval.limits.toml", "benches/*.sp", "benches/*.inc", "spice/*.spice", "rtl/*.sv", "layout/*.tcl")


class Kind:
    """The rows that judge READY in one kind of row, and the testbench that gives their figure."""

    def __init__(self, name, bench, nominal, mismatch, rows):
        self.name, self.bench, self.nominal, self.mismatch, self.rows = name, bench, nominal, mismatch, rows
        self.figure = f"{bench}.ready_err_mv"


KINDS = {
    "plain": Kind("plain", "frame", "frame_ready", "ready_err_mc", "either row of the frame testbench"),
    "warm": Kind("warm", "warm", "warm_ready", "warm_ready_mc",
                 "the warm refresh row and the hold row of the warm testbench, which both start from the held PGH"),
}
WHERE = re.compile(r"(?P<corner>[a-z]+) wake_cycles=(?P<value>\d+)(?:\.0)?(?: sample (?P<sample>\d+))?")


class SweepError(Exception):
    pass


def limits(config, kind):
    """The READY error's limit and sample count, from one kind's rows of a configuration."""
    project = tomllib.loads(config.read_text())
    rows = {row["name"]: row for row in project.get("spec", [])}
    if "include" in project:
        included = tomllib.loads(pathlib.Path(project["include"]).read_text())
        rows |= {row["name"]: row for row in included.get("spec", [])}
    for name in (kind.nominal, kind.mismatch):
        if rows.get(name, {}).get("figure") != kind.figure or "max" not in rows[name]:
            raise SweepError(f"{config}: no row {name} with a max on {kind.figure}")
    if rows[kind.nominal]["max"] != rows[kind.mismatch]["max"]:
        raise SweepError(f"{config}: {kind.nominal} and {kind.mismatch} have different limits")
    return float(rows[kind.nominal]["max"]), int(rows[kind.mismatch]["samples"])


def fingerprint(root):
    """One hash over every source that the testbenches read."""
    digest = hashlib.sha256()
    for pattern in SOURCES:
        paths = sorted(root.glob(pattern))
        if not paths:
            raise SweepError(f"no {pattern} in {root}")
        for path in paths:
            digest.update(path.relative_to(root).as_posix().encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def same_sources(runs, root):
    recorded = runs / "sources.sha256"
    if not recorded.exists():
        raise SweepError(f"no {recorded}, so the sweep's sources are unknown")
    if recorded.read_text().strip() != fingerprint(root):
        raise SweepError("circuits, benches or RTL changed during the sweep, so its runs mix two designs; run it again")


class Sweep:
    """Every figure of the runs in one folder, checked against the plan that each run was started with."""

    def __init__(self, folder, count, kind=KINDS["plain"]):
        self.folder, self.count, self.kind = folder, count, kind
        self.corners, self.samples, self.origin, self.commands = {}, {}, {}, []
        for plan in sorted(folder.glob("*.plan")):
            self.read_run(plan)

    def read_run(self, plan):
        name = plan.stem
        words = plan.read_text().split()
        if len(words) != 6 or words[0::2] != ["--corner", "--samples", "--at"] or not words[5].startswith("wake_cycles="):
            raise SweepError(f"{plan}: not a plan of this sweep")
        corners, samples = words[1].split(","), int(words[3])
        values = [int(value) for value in words[5].removeprefix("wake_cycles=").split(",")]
        mismatch = samples > 0
        if mismatch and (corners != ["typ"] or samples != self.count):
            raise SweepError(f"{plan}: samples must be {self.count} at typ alone")

        # signoff sim exits 1 when a row misses, which most steps of a sweep expect
        status = plan.with_suffix(".status")
        code = status.read_text().strip() if status.exists() else "unknown (no status file)"
        if code not in ("0", "1"):
            raise SweepError(f"{name}: signoff exited with status {code}, see {name}.log")

        wanted = {(value, corner, sample) for value in values for corner in corners
                  for sample in (range(1, samples + 1) if mismatch else [None])}
        found = {}
        table = self.folder / name / "spec" / "values.csv"
        if not table.exists():
            raise SweepError(f"{name}: no {table}")
        with table.open(newline="") as stream:
            for line in csv.DictReader(stream):
                if line.get("row") != (self.kind.mismatch if mismatch else self.kind.nominal):
                    continue
                where = WHERE.fullmatch(line.get("where") or "")
                if where is None:
                    raise SweepError(f"{name}: unread place '{line.get('where')}' in {table}")
                try:
                    figure = float(line["value"])
                except (TypeError, ValueError):
                    figure = math.nan
                if not math.isfinite(figure) or line.get("unit") != "mV":
                    raise SweepError(f"{name}: unread figure '{line.get('value')} {line.get('unit')}' at {where[0]}")
                key = (int(where["value"]), where["corner"], int(where["sample"]) if where["sample"] else None)
                if key in found or key not in wanted:
                    raise SweepError(f"{name}: {where[0]} is repeated or was not asked for")
                found[key] = figure
        if missing := sorted(wanted - found.keys(), key=str):
            raise SweepError(f"{name}: {len(missing)} figures missing, the first at {missing[0]}")

        for (value, corner, sample), figure in found.items():
            target = self.samples if mismatch else self.corners
            place = (value, sample) if mismatch else (value, corner)
            if place in target:
                raise SweepError(f"{name}: wake_cycles {value} was run twice")
            target[place] = figure
            self.origin[value, "samples" if mismatch else corner] = name
        self.commands.append((name, " ".join(words)))

    def values(self):
        return sorted({value for value, _ in self.corners})

    def sampled(self, value):
        return [figure for (at, _), figure in self.samples.items() if at == value]

    def worst(self, value):
        """Largest error at one value, where it was seen and the run that saw it."""
        places = [(self.corners[value, corner], corner, self.origin[value, corner]) for corner in CORNERS]
        if sampled := self.sampled(value):
            places.append((max(sampled), f"typ over {len(sampled)} samples", self.origin[value, "samples"]))
        return max(places)

    def runs(self, value):
        return sorted({name for (at, _), name in self.origin.items() if at == value})

    def meets(self, value, limit):
        """True or False once known, None while the corners meet and the samples are not run."""
        if self.worst(value)[0] > limit:
            return False
        return True if self.sampled(value) else None

    def check(self):
        for value, _ in self.samples:
            if value not in self.values():
                raise SweepError(f"wake_cycles {value} has samples and no corners")
        for value in self.values():
            if missing := [corner for corner in CORNERS if (value, corner) not in self.corners]:
                raise SweepError(f"wake_cycles {value} was not run at {', '.join(missing)}")

    def bounds(self, limit):
        """Greatest value that misses, and the least value above it that meets everywhere, or None."""
        self.check()
        values = self.values()
        missed = [value for value in values if self.meets(value, limit) is False]
        if not missed:
            raise SweepError(f"wake_cycles {values[0]}, the least swept, already meets, so the sweep must start lower")
        low = max(missed)
        if low == values[-1]:
            raise SweepError(f"wake_cycles {low}, the greatest swept, misses, so the sweep must go higher")
        high = next((value for value in values if value > low and self.meets(value, limit)), None)
        return low, high

    def next_step(self, limit):
        """Arguments of the next signoff run, or None once the least value is found."""
        low, high = self.bounds(limit)
        if high is None:
            value = next(value for value in self.values() if value > low)
            return ["--corner", "typ", "--samples", str(self.count), "--at", f"wake_cycles={value}"]
        if high - low == 1:
            return None
        middle = (low + high) // 2
        if middle not in self.values():
            return ["--corner", ",".join(CORNERS), "--samples", "0", "--at", f"wake_cycles={middle}"]
        return ["--corner", "typ", "--samples", str(self.count), "--at", f"wake_cycles={middle}"]

    def least(self, limit):
        low, high = self.bounds(limit)
        if high is None or high - low != 1:
            raise SweepError(f"the sweep is not finished: wake_cycles {low} misses and the least that meets is unknown")
        return high


def git(*words):
    try:
        return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None


def source_state():
    """The commit, and those of the testbenches' sources that differ from it."""
    commit = (git("rev-parse", "--short", "HEAD") or "unknown").strip()
    changed = [line[3:] for line in (git("status", "--porcelain", "--untracked-files=all") or "").splitlines()]
    changed = [path for path in changed if any(fnmatch.fnmatch(path, pattern) for pattern in SOURCES)]
    return f"commit {commit}" + (f", with uncommitted changes to {', '.join(changed)}" if changed else "")


def note(sweep, limit, state):
    least = sweep.least(limit)
    error, where, run = sweep.worst(least)
    below, below_where, below_run = sweep.worst(least - 1)
    kind = sweep.kind
    title = f"Least wake_cycles of {kind.name} rows"
    lines = [
        title,
        "=" * len(title),
        "",
        f"This file is generated by ``sweeps/wake_cycles.py`` when ``make wake-cycles`` runs, and must not be edited by hand. "
        f"It was made on {datetime.date.today().isoformat()} from {state}.",
        "",
        "READY rises on clock edge 10 + wake_cycles after PD falls, so ``wake_cycles`` sets how long the follower has "
        f"to settle before the converters may sample VBUF. The figure is {kind.figure}, the largest error of buffered "
        f"VREF from its final value between READY and the next power-down in {kind.rows}, and it "
        f"must stay within {limit:g} mV. We run every value at typ, slow and fast without mismatch, and the values near "
        f"the boundary also at typ over the {sweep.count} mismatch samples of {kind.mismatch}.",
        "",
        "Result",
        "------",
        "",
        f"The least value that meets {limit:g} mV everywhere is **{least}**. Its worst error is {error:.2f} mV "
        f"({where}, run {run}), {limit - error:.2f} mV inside the limit. At {least - 1} the error is {below:.2f} mV "
        f"({below_where}, run {below_run}).",
        "",
        "Errors",
        "------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - wake_cycles",
        "     - typ (mV)",
        "     - slow (mV)",
        "     - fast (mV)",
        f"     - typ, worst of {sweep.count} samples (mV)",
        "     - runs",
    ]
    for value in sweep.values():
        sampled = sweep.sampled(value)
        lines += [f"   * - {value}"] + [f"     - {sweep.corners[value, corner]:.2f}" for corner in CORNERS]
        lines += [f"     - {max(sampled):.2f}" if sampled else "     - not run", f"     - {', '.join(sweep.runs(value))}"]
    lines += [
        "",
        "Samples are run only where every corner meets, starting at the boundary. A value above the least one that "
        "shows \"not run\" is taken to meet over the samples as well, which assumes that their spread does not grow "
        "with ``wake_cycles``.",
        "",
        "Runs",
        "----",
        "",
        f"Each run is ``signoff sim signoff/roval.toml {kind.bench}`` with the arguments below, in this order.",
        "",
    ]
    lines += [f"- ``{command}`` (run {name})" for name, command in sweep.commands]
    return "\n".join(lines) + "\n", least


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", type=pathlib.Path, default=pathlib.Path("signoff/roval.toml"))
    parser.add_argument("--kind", choices=sorted(KINDS), default="plain")
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("next", help="print the next run's name, bench and arguments, and write its plan")
    step.add_argument("runs", type=pathlib.Path)
    step.add_argument("--coarse", required=True, help="first values, with commas between them")
    table = commands.add_parser("table", help="write the note from a finished sweep")
    table.add_argument("runs", type=pathlib.Path)
    table.add_argument("output", type=pathlib.Path)
    args = parser.parse_args()

    root = pathlib.Path.cwd()
    try:
        kind = KINDS[args.kind]
        limit, count = limits(args.config, kind)
        sweep = Sweep(args.runs, count, kind)
        if sweep.commands or args.command == "table":
            same_sources(args.runs, root)
        if args.command == "table":
            text, least = note(sweep, limit, source_state())
            args.output.write_text(text)
            print(f"wake_cycles: least value {least}; wrote {args.output}")
            return 0

        if sweep.commands:
            words = sweep.next_step(limit)
        else:
            (args.runs / "sources.sha256").write_text(fingerprint(root) + "\n")
            coarse = sorted({int(value) for value in args.coarse.split(",")})
            if not 0 <= coarse[0] <= coarse[-1] <= 63:
                raise SweepError("wake_cycles is six bits, 0 to 63")
            words = ["--corner", ",".join(CORNERS), "--samples", "0", "--at", "wake_cycles=" + ",".join(map(str, coarse))]
        if words:
            name = f"{len(sweep.commands) + 1:02d}"
            (args.runs / f"{name}.plan").write_text(" ".join(words) + "\n")
            print(name, kind.bench, *words)
        return 0
    except (SweepError, OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"wake_cycles: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
