# -----------------------------------------------------------------------------
# decks.py: command benches' own ngspice runs, side by side
# -----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from tsuru.waves import MeasureError

PARAM = re.compile(r"(\b[a-z_]+)=(\S+)")

# ngspice's note when gmin and source stepping have failed and the operating
# point becomes the end of a transient from zero, which leaves floating
# nodes and latches wherever that transient put them
FALLBACK = "Transient op started"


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


def run_decks(cases, folder, root, jobs):
    """Run each case {name: (deck, params, result file)} in folder/name, `jobs`
    single-thread ngspice at once. Returns {name: result path}."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    pdk = os.environ.get("PDK_ROOT")
    if not header or not netlist or not pdk:
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and PDK_ROOT must be set")
    stdcells = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    osdi = sorted((Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not stdcells.is_file() or not osdi:
        raise MeasureError(f"kit files missing under {pdk}")
    waiting = list(cases.items())
    running = []
    results = {}
    failed = []
    while waiting or running:
        while waiting and len(running) < jobs:
            case, (deck, params, result) = waiting.pop(0)
            work = Path(folder) / case
            work.mkdir(parents=True, exist_ok=True)
            init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                    f"setcs sourcepath = ( $sourcepath {root} )"]
            init += [f"osdi {path}" for path in osdi]
            (work / ".spiceinit").write_text("\n".join(init) + "\n")
            template = (Path(root) / deck).read_text()
            (work / "run.sp").write_text(case_deck(template, params, root, header, netlist, stdcells))
            log = open(work / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                       stderr=subprocess.STDOUT)
            running.append((case, work / result, log, process))
        case, result, log, process = running.pop(0)
        status = process.wait()
        log.close()
        if status != 0 or not result.is_file():
            failed.append(case)
        elif fell_back(result.parent / "run.log"):
            failed.append(f"{case} (operating point fell back to a transient)")
        else:
            results[case] = result
    if failed:
        raise MeasureError(f"ngspice failed in {', '.join(failed)}, see their run.log")
    return results


def fell_back(log):
    """True when an ngspice log shows the operating point's transient fallback."""
    return FALLBACK in Path(log).read_text(errors="replace")
