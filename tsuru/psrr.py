# -----------------------------------------------------------------------------
# psrr.py: supply ripple at the CDS output, worst sampling phase
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from tsuru.frame import sample_instants, READ_DELAY
from tsuru.waves import MeasureError, print_figure, read_table, value_at

CASE = re.compile(r"psrr_(?P<supply>[a-z]+)_(?P<group>[a-z0-9]+)_(?P<phase>[0-9]+)\.txt$")


def cds_outputs(path, start, rows):
    time, (shs, shr, outr, outs) = read_table(path, 4)
    _, reset = sample_instants(time, shs, shr, start, rows)
    return [value_at(time, outr, t + READ_DELAY) - value_at(time, outs, t + READ_DELAY)
            for t in reset]


def worst_errors(folder, start, rows):
    """Largest |CDS with ripple - CDS without| of each supply, over all
    phases and rows, with the case that gave it."""
    folder = Path(folder)
    worst = {}
    cases = sorted(p for p in folder.glob("psrr_*.txt") if CASE.match(p.name))
    if not cases:
        raise MeasureError(f"{folder}: no ripple runs")
    clean = {}
    for path in cases:
        match = CASE.match(path.name)
        group = match["group"]
        if group not in clean:
            clean[group] = cds_outputs(folder / f"psrr_clean_{group}.txt", start, rows)
        rippled = cds_outputs(path, start, rows)
        for row, (a, b) in enumerate(zip(rippled, clean[group])):
            error = abs(a - b)
            supply = match["supply"]
            if supply not in worst or error > worst[supply][0]:
                worst[supply] = (error, f"{group} phase {match['phase']} row {row}")
    return worst


def rejection_db(amplitude, error):
    if error <= 0:
        raise MeasureError("no error at all: the ripple did not reach the run")
    return 20.0 * math.log10(amplitude / error)


# Each case reruns the deck with these parameters: the clean runs and the
# two ripple phases of both groups, and ripple on the row supply. A ripple
# phase is set by the start of the sine, 1.25 us earlier for 45 degrees,
# because a sine that starts away from zero steps the supply.
CASES = {
    "clean_a":   {"tinit": "7u"},
    "avdd_a_0":  {"tinit": "7u", "ripple": "0.05", "tripple": "6u"},
    "avdd_a_45": {"tinit": "7u", "ripple": "0.05", "tripple": "4.75u"},
    "clean_b":   {"tinit": "8.25u"},
    "avdd_b_0":  {"tinit": "8.25u", "ripple": "0.05", "tripple": "6u"},
    "avdd_b_45": {"tinit": "8.25u", "ripple": "0.05", "tripple": "4.75u"},
    "row_a_0":   {"tinit": "7u", "row_ripple": "0.05"},
}
PARAM = re.compile(r"(\b[a-z_]+)=(\S+)")


def case_deck(template, params, root, header, netlist, stdcells):
    """One case's deck: signoff's header and netlist, the template with its
    parameters set, project paths made absolute."""
    lines = template.splitlines()
    body = []
    seen = set()
    for line in lines[1:]:
        if line.lower().startswith(".param"):
            def replace(match):
                seen.add(match[1])
                return f"{match[1]}={params.get(match[1], match[2])}"
            line = PARAM.sub(replace, line)
        body.append(line.replace("$ROOT", str(root)))
    missing = set(params) - seen
    if missing:
        raise MeasureError(f"deck has no .param {', '.join(sorted(missing))}")
    head = [lines[0], f".include {header}", f".include {netlist}", f".include {stdcells}"]
    return "\n".join(head + body) + "\n"


def run_cases(deck, folder, root):
    """Run every case of the deck in its own folder, one ngspice each."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    pdk = os.environ.get("PDK_ROOT")
    if not header or not netlist or not pdk:
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and PDK_ROOT must be set")
    stdcells = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    osdi = sorted((Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not stdcells.is_file() or not osdi:
        raise MeasureError(f"kit files missing under {pdk}")
    template = (root / deck).read_text()
    for case, params in CASES.items():
        work = Path(folder) / case
        work.mkdir(parents=True, exist_ok=True)
        init = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath {root} )"]
        init += [f"osdi {path}" for path in osdi]
        (work / ".spiceinit").write_text("\n".join(init) + "\n")
        (work / "run.sp").write_text(case_deck(template, params, root, header, netlist, stdcells))
        with open(work / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        result = work / "psrr.txt"
        if status != 0 or not result.is_file():
            raise MeasureError(f"{case}: ngspice failed, see {work / 'run.log'}")
        shutil.copy(result, Path(folder) / f"psrr_{case}.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply rejection at the CDS output")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", help="run every case of this deck first (from the project root)")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--amplitude", type=float, required=True, help="ripple amplitude (V)")
    args = parser.parse_args(argv)
    try:
        if args.deck:
            run_cases(args.deck, args.folder, Path.cwd())
        worst = worst_errors(args.folder, args.start, args.rows)
        if "avdd" not in worst:
            raise MeasureError("no analog-supply ripple run")
        figures = {supply: rejection_db(args.amplitude, error) for supply, (error, _) in worst.items()}
    except (MeasureError, OSError) as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1
    for supply, (error, case) in worst.items():
        print(f"* {supply}: worst {error * 1e3:.3f} mV at {case}")
    print_figure("rejection_db", figures["avdd"])
    if "row" in figures:
        print_figure("row_rejection_db", figures["row"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
