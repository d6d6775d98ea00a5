#!/usr/bin/env python3
"""Run every bench of every sign-off configuration once at tt, printing each one's rows as it ends."""

import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

OUT = Path("build/typical")


def benches():
    for config in sorted(Path("signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        with open(config, "rb") as handle:
            for bench in tomllib.load(handle).get("bench", []):
                yield config, bench["name"]


def rows(table):
    """The table's rows, and whether every one of them is met."""
    lines = table.read_text().splitlines()[2:] if table.is_file() else []
    statuses = [line.rstrip(" |").rsplit("|", 1)[-1].strip() for line in lines]
    return lines, bool(lines) and all(status.startswith("met") for status in statuses)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    waiting = list(benches())
    if not waiting:
        sys.exit("typical: no benches found in signoff/*.toml")
    total = len(waiting)
    running = {}
    failed = []

    # At most one bench a core, one ngspice thread each
    while waiting or running:
        while waiting and len(running) < (os.cpu_count() or 1):
            config, name = waiting.pop(0)
            label = f"{config.stem}.{name}"
            log = open(OUT / f"{label}.log", "w")
            command = ["signoff", "sim", str(config), name, "--corner", "tt", "--samples", "0",
                       "-j", "1", "--out", str(OUT / label)]
            running[label] = (subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log,
                              time.monotonic())
        time.sleep(1)
        for label, (process, log, start) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[label]
            lines, met = rows(OUT / label / "spec" / "table.md")
            ok = process.returncode == 0 and met
            print(f"{label}: {'met' if ok else 'FAILED'} in {time.monotonic() - start:.0f} s", flush=True)
            for line in lines:
                print(f"  {line}", flush=True)
            if not ok:
                failed.append(label)

    # Logs of the failures, after every table
    for label in failed:
        print(f"\n==== {OUT / label}.log")
        print((OUT / f"{label}.log").read_text())
    if failed:
        print(f"typical: FAILED, {len(failed)} of {total} benches ({', '.join(failed)})")
        sys.exit(1)
    print(f"typical: every row met at tt in all {total} benches")


if __name__ == "__main__":
    main()
