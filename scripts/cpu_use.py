"""CPU time of each bench in a sign-off run, sampled from the running processes.

    python3 scripts/cpu_use.py run build/cpu/kaptra.json -- signoff run signoff/kaptra.toml
    python3 scripts/cpu_use.py report build/cpu/*.json

A process's time is read at the last sample before it ends, so each process can lose up to one
sampling period, and one that ends within a period may be missed.
"""

import argparse
import json
import pathlib
import re
import subprocess
import sys
import time

import psutil

PERIOD = 0.25  # s


class UseError(Exception):
    pass


# LABELS
FAULT_RULE = re.compile(r"/build/signoff/([^/ ]+)/faults/([^/ ]+)")
FOLDER_RULES = [
    (FAULT_RULE, "{0} fault {1}"),
    (re.compile(r"/build/signoff/([^/]+)/spec/([^/]+)"), "{0} {1}"),
    (re.compile(r"/build/signoff/([^/]+)/([^/]+)"), "{0} {1}"),
]
COMMAND_RULES = [
    (re.compile(r"flow/run\.sh"), "flow"),
    (re.compile(r"logic/run_bench\.sh"), "logic"),
]
OTHER = "other (signoff itself, builds, tests)"


def label_of(cwd, command):
    """Bench that a process works for, from its folder or its command line, or None."""
    for pattern, form in FOLDER_RULES:
        match = pattern.search(cwd + "/")
        if match:
            return form.format(*match.groups())
    for pattern, name in COMMAND_RULES:
        if pattern.search(command):
            return name
    return None


def label_of_chain(chain):
    """Label of a process from (folder, command line) of itself and its ancestors, nearest first.

    A planted fault's rerun wins over the bench that it runs.
    """
    for cwd, command in chain:
        for text in (cwd + "/", command):
            match = FAULT_RULE.search(text)
            if match:
                return "{0} fault {1}".format(*match.groups())
    for cwd, command in chain:
        label = label_of(cwd, command)
        if label:
            return label
    return None


# SAMPLING
def sample(root, seen):
    """Record the latest cpu time of every process below root under its label."""
    try:
        processes = [root] + root.children(recursive=True)
    except psutil.Error:
        return
    for process in processes:
        try:
            ancestors = [process] + process.parents()
            chain = []
            # labelled afresh each time, because a shell may exec its last command in place
            for ancestor in ancestors:
                chain.append((ancestor.cwd(), " ".join(ancestor.cmdline())))
                if ancestor.pid == root.pid:
                    break
            times = process.cpu_times()
            key = (process.pid, process.create_time())
        except psutil.Error:
            continue
        seen[key] = (label_of_chain(chain), times.user + times.system)


def totals(seen):
    result = {}
    for label, cpu in seen.values():
        name = label or OTHER
        result[name] = result.get(name, 0.0) + cpu
    return result


def run(out, command, period=PERIOD):
    if not command:
        raise UseError("no command to run")
    begin = time.monotonic()
    try:
        process = subprocess.Popen(command)
    except OSError as error:
        raise UseError(f"cannot start {command[0]}: {error}")
    seen = {}
    root = psutil.Process(process.pid)
    while process.poll() is None:
        sample(root, seen)
        time.sleep(period)
    record = {"command": command, "exit": process.returncode, "wall_s": time.monotonic() - begin,
              "period_s": period, "cpu_s": totals(seen)}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1))
    return process.returncode


# REPORT
def read_record(path):
    try:
        record = json.loads(pathlib.Path(path).read_text())
        cpu = {str(name): float(value) for name, value in record["cpu_s"].items()}
        wall = float(record["wall_s"])
        command = " ".join(record["command"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise UseError(f"{path}: not a record of cpu_use.py ({error})")
    return command, wall, cpu


def report(paths):
    if not paths:
        raise UseError("no record to report")
    lines = []
    grand = 0.0
    for path in paths:
        command, wall, cpu = read_record(path)
        total = sum(cpu.values())
        grand += total
        lines.append(f"{command}: {total / 60:.1f} CPU min, {wall / 60:.1f} min wall")
        for name, seconds in sorted(cpu.items(), key=lambda item: -item[1]):
            lines.append(f"  {name:<48} {seconds:8.0f} s")
    lines.append(f"sampled CPU in all: {grand / 60:.1f} min")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="action", required=True)
    runner = commands.add_parser("run")
    runner.add_argument("out", type=pathlib.Path)
    runner.add_argument("command", nargs=argparse.REMAINDER)
    reporter = commands.add_parser("report")
    reporter.add_argument("records", nargs="*")
    args = parser.parse_args(argv)
    try:
        if args.action == "run":
            command = args.command[1:] if args.command[:1] == ["--"] else args.command
            return run(args.out, command)
        print(report(args.records))
        return 0
    except UseError as error:
        print(f"cpu_use: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
