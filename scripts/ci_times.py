#!/usr/bin/env python3
"""Run time of each bench and fault in a sign-off run, from its run folders' file times."""

import argparse
import json
import os
import sys


class TimesError(Exception):
    pass


def span(folder):
    """Seconds from the first file written in a folder, at any depth, to the last."""
    times = [os.stat(os.path.join(path, name)).st_mtime
             for path, _, names in os.walk(folder) for name in names]
    if not times:
        raise TimesError(f"{folder} holds no file")
    return max(times) - min(times)


def folders(parent):
    try:
        return sorted(entry.path for entry in os.scandir(parent) if entry.is_dir())
    except OSError as error:
        raise TimesError(f"cannot read {parent}: {error.strerror}") from None


def bench_times(run):
    """{bench: [seconds of each run]} under a configuration's spec folder."""
    found = {os.path.basename(bench): [span(folder) for folder in folders(bench)]
             for bench in folders(os.path.join(run, "spec"))}
    empty = [name for name, times in found.items() if not times]
    if not found or empty:
        raise TimesError(f"{run}/spec has no run of {', '.join(empty) or 'any bench'}")
    return found


def fault_times(run):
    """{fault: seconds}, each from its patch to its last run's end; none without a faults folder."""
    faults = os.path.join(run, "faults")
    if not os.path.isdir(faults):
        return {}
    return {os.path.basename(folder): span(folder) for folder in folders(faults)}


def check_seconds(run):
    """{check: seconds} from signoff's report."""
    path = os.path.join(run, "report.json")
    try:
        with open(path) as handle:
            checks = json.load(handle)["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except OSError as error:
        raise TimesError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError, AttributeError):
        raise TimesError(f"{path} has no seconds for its checks") from None


def table(name, benches, faults, checks):
    if "spec" not in checks:
        raise TimesError(f"{name}: signoff's report has no spec check")
    heading = f"{name}: spec {checks['spec']:.0f} s"
    if "faults" in checks:
        heading += f", faults {checks['faults']:.0f} s"
    lines = [heading,
             "",
             "| Bench | Runs | Time each, s (mean, least to most) | Total, min |",
             "|---|---|---|---|"]
    rows = [(bench, times) for bench, times in sorted(benches.items())]
    rows += [(f"fault {fault}", [seconds]) for fault, seconds in sorted(faults.items())]
    for label, times in rows:
        lines.append(f"| {label} | {len(times)} | {sum(times) / len(times):.0f} "
                     f"({min(times):.0f} to {max(times):.0f}) | {sum(times) / 60:.1f} |")
    total = sum(sum(times) for _, times in rows)
    lines.append(f"| all | {sum(len(times) for _, times in rows)} | | {total / 60:.1f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff's run folder of each configuration")
    arguments = parser.parse_args(argv)
    for run in arguments.runs:
        name = os.path.basename(os.path.normpath(run))
        print("\n".join(table(name, bench_times(run), fault_times(run), check_seconds(run))))
        print()


if __name__ == "__main__":
    try:
        main()
    except TimesError as error:
        sys.exit(f"ci_times: {error}")
