import argparse
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

TOTAL = re.compile(r"^(\S+): (\d+) DRC errors$")


class Broken(Exception):
    """A crash, a missing file or output that cannot be read; never a listed miss."""


def read_misses(text, cases):
    misses = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        name = words[0]
        reason = words[1].strip() if len(words) > 1 else ""
        if name not in cases:
            raise Broken(f"MISSES line {number}: {name} is not a case")
        if not reason:
            raise Broken(f"MISSES line {number}: {name} gives no reason")
        if name in misses:
            raise Broken(f"MISSES line {number}: {name} is listed twice")
        misses[name] = reason
    return misses


# A case fails when the router refuses it or the deck finds errors; listed, that is a miss
def judge(name, failure, misses):
    if name in misses:
        if failure is None:
            return f"{name}: passes, but listed as a miss: take it off the list", False
        return f"{name}: listed miss ({misses[name]}): {failure}", True
    if failure is None:
        return f"{name}: passes", True
    return f"{name}: FAILED: {failure}", False


# ROUTE

def route(name, sym, arguments):
    folder = Path(arguments.work) / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(sym, folder / f"{name}.sym")
    out = Path(arguments.out)
    gds, report = out / f"{name}.gds", out / f"{name}.route.txt"
    for stale in (gds, report):
        stale.unlink(missing_ok=True)

    command = [arguments.bin, "route", str(folder), "--out", str(out), "--devices", arguments.devices]
    run = subprocess.run(command, capture_output=True, text=True)
    (folder / "route.log").write_text(run.stdout + run.stderr)
    message = run.stderr.strip().splitlines()[-1] if run.stderr.strip() else ""
    if run.returncode == 1 and message.startswith("shoreflop: "):
        return f"route: {message[len('shoreflop: '):]}"
    if run.returncode != 0:
        raise Broken(f"{name}: route ended with status {run.returncode}: {message or 'no message'}")
    for path in (gds, report):
        if not path.is_file():
            raise Broken(f"{name}: route wrote no {path}")
    return None


# DRC

def drc(name, arguments):
    run_dir = Path(arguments.runs) / name
    shutil.rmtree(run_dir, ignore_errors=True)
    gds = Path(arguments.out) / f"{name}.gds"
    command = shlex.split(arguments.drc) + [f"--path={gds}", f"--topcell={name}", f"--run_dir={run_dir}"]
    log = Path(arguments.work) / name / "drc.log"
    with open(log, "w") as stream:
        # the deck's own status is not trusted; the count below decides
        subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)

    count = subprocess.run(shlex.split(arguments.count) + [str(run_dir)], capture_output=True, text=True)
    lines = count.stdout.strip().splitlines()
    for line in lines:
        print(line)
    total = TOTAL.match(lines[-1]) if lines else None
    if count.returncode not in (0, 1) or not total:
        detail = count.stderr.strip() or "no total"
        raise Broken(f"{name}: the DRC count ended with status {count.returncode}: {detail} (log {log})")
    if total.group(1) != name:
        raise Broken(f"{name}: the DRC report is of cell {total.group(1)}")
    errors = int(total.group(2))
    if (errors == 0) != (count.returncode == 0):
        raise Broken(f"{name}: the DRC count gave status {count.returncode} with {errors} errors")
    return f"{errors} DRC errors" if errors else None


def main(argv):
    parser = argparse.ArgumentParser(description="Route each drawn case and count its DRC errors")
    for option in ("cases", "bin", "devices", "out", "work", "runs", "drc", "count"):
        parser.add_argument(f"--{option}", required=True)
    arguments = parser.parse_args(argv)

    cases = sorted(Path(arguments.cases).glob("*.sym"))
    misses_file = Path(arguments.cases) / "MISSES"
    try:
        if not cases:
            raise Broken(f"{arguments.cases} holds no case")
        if not misses_file.is_file():
            raise Broken(f"{misses_file} is missing")
        misses = read_misses(misses_file.read_text(), {sym.stem for sym in cases})
    except (Broken, OSError) as error:
        print(f"router_cases: {error}", file=sys.stderr)
        return 1

    status = 0
    for sym in cases:
        name = sym.stem
        try:
            failure = route(name, sym, arguments)
            if failure is None:
                failure = drc(name, arguments)
        except (Broken, OSError) as error:
            print(f"{name}: BROKEN: {error}")
            status = 1
            continue
        line, passed = judge(name, failure, misses)
        print(line)
        if not passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
