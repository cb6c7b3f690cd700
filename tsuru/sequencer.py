# -----------------------------------------------------------------------------
# sequencer.py: Icarus runs of the sequencer bench and reset test
# -----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from tsuru.cpu import print_own_cpu
from tsuru.waves import MeasureError, print_figure

RTL     = "rtl/cds_sequencer.sv"
MODEL   = "model/column_model.sv"
BENCH   = "benches/logic/sequencer_tb.sv"
RESET   = "benches/logic/sequencer_reset_tb.sv"
TIMEOUT = 600


def read_count(text, name):
    """The one count that a bench prints as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{name}: {len(found)} result lines, one expected")
    if not re.fullmatch(r"\d+", found[0]):
        raise MeasureError(f"{name}: not a count: {found[0]!r}")
    return int(found[0])


def judge_run(text, status, name):
    """The count of a finished run, whose exit status must agree with it.

    A bench ends with $fatal (status 1) exactly when its count is above
    zero, so any other status is a crash.
    """
    value = read_count(text, name)
    if status != (1 if value > 0 else 0):
        raise MeasureError(f"{name} = {value} with exit status {status}")
    return value


def simulate(folder, label, top, sources, name):
    """Compile `sources` with Icarus, run `top` and read its count."""
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source}: missing")
    image = folder / f"{label}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(s) for s in sources]
    built = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    (folder / f"{label}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise MeasureError(f"{label}: iverilog failed: {built.stderr.strip()[-500:]}")

    run = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True,
                         text=True, timeout=TIMEOUT)
    (folder / f"{label}.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith("*"):
            print(line)
    return judge_run(run.stdout, run.returncode, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer bench and reset test in Icarus")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/sequencer"))
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--model", default=MODEL)
    parser.add_argument("--bench", default=BENCH)
    parser.add_argument("--reset", default=RESET)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    rtl, model, bench, reset = (Path(p).resolve() for p in (args.rtl, args.model, args.bench, args.reset))

    status = 0
    runs = (("bench", "sequencer_tb", [rtl, model, bench], "failures"),
            ("reset", "sequencer_reset_tb", [rtl, reset], "reset_unknown"))
    for label, top, sources, name in runs:
        try:
            print_figure(name, simulate(folder, label, top, sources, name))
        except (MeasureError, OSError, subprocess.SubprocessError) as error:
            print(f"sequencer: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    status = main()
    print_own_cpu()
    sys.exit(status)
