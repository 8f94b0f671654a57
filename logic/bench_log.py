import re
import sys
from pathlib import Path

START = "START sequencer_tb"
CHECK = re.compile(r"(PASS|FAIL) ([A-Za-z0-9_./]+): (.+)")
END = re.compile(r"END sequencer_tb checks (\d+) failures (\d+) cycles (\d+)")

# Check groups that every run must hold
REQUIRED = (
    "reset_test/",
    "no_unknown_outputs/",
    "sequencer_trig_window_check/",
    "sequencer_request_state_check/",
)


class LogError(Exception):
    pass


def read_log(path):
    """Results of one bench run as {check name: passed}, in log order."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no bench log")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != START:
        raise LogError(f"{path}: the bench did not start")

    results = {}
    end = None
    for number, line in enumerate(lines[1:], start=2):
        if end is not None:
            raise LogError(f"{path}:{number}: output after the END line: {line!r}")
        found = CHECK.fullmatch(line)
        if found:
            name = found.group(2)
            if name in results:
                raise LogError(f"{path}:{number}: check {name} appears twice")
            results[name] = found.group(1) == "PASS"
            continue
        found = END.fullmatch(line)
        if found:
            end = int(found.group(1)), int(found.group(2))
            continue
        raise LogError(f"{path}:{number}: unread line {line!r}")

    if end is None:
        raise LogError(f"{path}: the bench did not reach its end")
    counted = len(results), sum(not passed for passed in results.values())
    if counted != end:
        raise LogError(f"{path}: END reports {end[0]} checks and {end[1]} failures, the log holds "
                       f"{counted[0]} and {counted[1]}")
    for group in REQUIRED:
        if not any(name.startswith(group) for name in results):
            raise LogError(f"{path}: no {group.rstrip('/')} check")
    return results


def totals(paths):
    """Failures and checks summed over the runs, which must make the same checks."""
    runs = [read_log(path) for path in paths]
    if not runs:
        raise LogError("no bench log given")
    for path, run in zip(paths[1:], runs[1:]):
        if list(run) != list(runs[0]):
            raise LogError(f"{path}: its checks differ from those of {paths[0]}")
    failures = sum(not passed for run in runs for passed in run.values())
    checks = sum(len(run) for run in runs)
    return failures, checks


def main(paths):
    try:
        failures, checks = totals(paths)
    except LogError as error:
        print(f"bench_log: {error}", file=sys.stderr)
        return 1
    for path in paths:
        for line in Path(path).read_text().splitlines():
            if line.startswith("FAIL "):
                print(f"{Path(path).name}: {line}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
