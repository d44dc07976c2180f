#!/usr/bin/env python3
"""The core's ring at the reset code with and without the residue path inductance, at the core's corners."""
import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from figure_log import read_figures

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "core_residue.sp"
POST = ROOT / "benches" / "post" / "cal_post.py"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
LIBRARIES = (("cornerMOSlv.lib", "mos", "process"), ("cornerMOShv.lib", "mos", "process"), ("cornerRES.lib", "res", "res"),
             ("cornerCAP.lib", "cap", "cap"), ("cornerHBT.lib", "hbt", "hbt"), ("cornerDIO.lib", "dio", "process"))
KINDS = ("residue", "extracted")
FIGURES = ("f3_ghz", "p3_dbm")


class RunError(RuntimeError):
    pass


# CONFIGURATION

def read_config(path):
    """Corners and the core_f3 limits from the configuration's locked limits file, and its simulator options."""
    config = tomllib.loads(Path(path).read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    rows = [row for row in limits.get("spec", []) if row.get("name") == "core_f3"]
    if len(rows) != 1 or not {"min", "max"} <= rows[0].keys():
        raise ValueError(f"{config['include']} holds no core_f3 row with min and max")
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if not corners:
        raise ValueError(f"{config['include']} has no corners")
    return {"corners": corners, "low": float(rows[0]["min"]), "high": float(rows[0]["max"]),
            "options": config.get("spice", {}).get("options", "")}


def kit_lines(corner, kit, options):
    """kit.inc of one corner: model sections, standard cells, options, temperature and supplies."""
    models = kit / "libs.tech" / "ngspice" / "models"
    sections = {"process": corner["process"], "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
                "hbt": corner.get("hbt", "typ")}
    lines = [f"* {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C"]
    lines += [f".lib {models / library} {prefix}_{sections[key]}" for library, prefix, key in LIBRARIES]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}",
              f".include {kit / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}",
              f".option seed=1 {options}".rstrip(), f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(kit):
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi '{osdi / library}'" for library in OSDI]) + "\n"


# RUNS

def run(folder, netlist, corner, kit, options):
    """One ring run in its own folder; its figures and the CPU seconds of ngspice."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "kit.inc").write_text(kit_lines(corner, kit, options))
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "core.spice").symlink_to(Path(netlist).resolve())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(DECK)], cwd=folder, env=environment, stdout=log,
                                   stderr=subprocess.STDOUT)
        # wait4 gives this child's own user and system time, which a shared pool's rusage would not
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if process.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit {process.returncode}"
        raise RunError(f"{folder}: ngspice {reason}, see ngspice.log")

    post = subprocess.run([sys.executable, str(POST), "--ring", "ring.raw"], cwd=folder, capture_output=True, text=True)
    (folder / "figures.txt").write_text(post.stdout)
    if post.returncode != 0:
        raise RunError(f"{folder}: cal_post failed: {post.stderr.strip()}")
    return read_figures(folder / "figures.txt", FIGURES), cpu


# TABLE

def margins(f3, low, high):
    """Margin of f3 to each limit in % of that limit, negative outside."""
    return (f3 - low) / low * 100, (high - f3) / high * 100


def table(results, low, high):
    """Markdown table of the runs at every corner, a dash where a kind was not run, and the smallest margin with
    the residue."""
    head = (f"| Corner | f3 (GHz) | P3 (dBm) | to {low:g} GHz (%) | to {high:g} GHz (%) "
            f"| f3 extracted (GHz) | P3 extracted (dBm) | to {low:g} GHz (%) | to {high:g} GHz (%) |")
    lines = [head, "|" + "---|" * 9]
    smallest = None
    for corner, runs in results.items():
        cells = []
        for kind in KINDS:
            if kind not in runs:
                cells += ["-"] * 4
                continue
            f3, p3 = runs[kind]["f3_ghz"], runs[kind]["p3_dbm"]
            below, above = margins(f3, low, high)
            cells += [f"{f3:.2f}", f"{p3:.1f}", f"{below:.2f}", f"{above:.2f}"]
            if kind == "residue":
                for margin, limit in ((below, low), (above, high)):
                    if smallest is None or margin < smallest[0]:
                        smallest = (margin, limit, corner)
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    if smallest is None:
        raise ValueError("no runs to tabulate")
    margin, limit, corner = smallest
    lines += ["", f"The smallest margin with the residue is {margin:.2f} % to {limit:g} GHz, at {corner}."]
    return "\n".join(lines) + "\n"


def outside(results, low, high):
    """Corners whose f3 with the residue lies outside the limits."""
    return [f"{corner}: f3 {runs['residue']['f3_ghz']:.2f} GHz" for corner, runs in results.items()
            if not low <= runs["residue"]["f3_ghz"] <= high]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(ROOT / "signoff" / "gt_core.toml"))
    parser.add_argument("--residue", required=True, help="gt_core with the residue (layout/core_residue.py)")
    parser.add_argument("--extracted", required=True, help="gt_core as extracted")
    parser.add_argument("--table", required=True, help="the inductance table the residue came from, named in table.md")
    parser.add_argument("--corner", help="these corners, with commas between them (default: every corner of the limits)")
    parser.add_argument("--out", required=True)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--residue-only", action="store_true",
                        help="leave out the runs without the residue, which signoff's own ring bench repeats")
    args = parser.parse_args(argv)

    try:
        setup = read_config(args.config)
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        names = args.corner.split(",") if args.corner else list(setup["corners"])
        unknown = [name for name in names if name not in setup["corners"]]
        if unknown:
            raise ValueError(f"no corner {', '.join(unknown)} in the limits")
        for path in (args.residue, args.extracted, DECK):
            if not Path(path).is_file():
                raise ValueError(f"missing {path}")
    except KeyError as error:
        print(f"residue_runs: {error} is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"residue_runs: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    netlists = {"residue": args.residue, "extracted": args.extracted}
    kinds = KINDS[:1] if args.residue_only else KINDS
    jobs = [(name, kind) for name in names for kind in kinds]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run, out / job[0] / job[1], netlists[job[1]], setup["corners"][job[0]], kit,
                                    setup["options"]) for job in jobs}
    results, failures, cpu = {name: {} for name in names}, [], {}
    for (name, kind), future in futures.items():
        try:
            results[name][kind], cpu[(name, kind)] = future.result()
        except (OSError, ValueError, RunError) as error:
            failures.append(str(error))
    for (name, kind), seconds in cpu.items():
        print(f"{name} {kind}: {seconds:.1f} CPU-seconds")
    if failures:
        print("\n".join(["residue_runs: runs failed:", *failures]), file=sys.stderr)
        return 1

    text = table(results, setup["low"], setup["high"])
    caption = (f"Ring at code 16, bench core_residue.sp, extracted core with the emitter and collector paths of "
               f"{args.table} at 42 GHz" + (".\n\n" if args.residue_only else ", beside the extracted core alone.\n\n"))
    (out / "table.md").write_text(caption + text)
    print(text, end="")
    print(f"{sum(cpu.values()):.0f} CPU-seconds in {len(cpu)} runs, at most {max(cpu.values()):.0f} in one")
    bad = outside(results, setup["low"], setup["high"])
    if bad:
        print(f"residue_runs: f3 with the residue outside {setup['low']:g} to {setup['high']:g} GHz at "
              + ", ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
