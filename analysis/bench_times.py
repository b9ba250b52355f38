#!/usr/bin/env python3
"""Wall time of each bench run of a sign-off run, from its run folders' file times."""
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """Seconds from the start of a run folder to its last file, or None.

    A deck's run starts with its run.sp; a command bench's with its command.log.cmd, and
    its decks write into subfolders, so every file below the folder counts.
    """
    starts = [folder / "run.sp", folder / "command.log.cmd"]
    start = next((f for f in starts if f.exists()), None)
    files = [f for f in folder.rglob("*") if f.is_file()]
    if start is None or not files:
        return None
    return max(f.stat().st_mtime for f in files) - start.stat().st_mtime


def collect(spec_folder):
    """{bench: {corner: seconds}}, samples of one corner added up."""
    times = defaultdict(lambda: defaultdict(float))
    for bench in sorted(p for p in spec_folder.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            seconds = run_seconds(run)
            if seconds is None:
                raise ValueError(f"{run} holds no finished run")
            corner = run.name.split("_sample_")[0]
            times[bench.name][corner] += seconds
    return times


def main(argv):
    spec_folder = Path(argv[1] if len(argv) > 1 else "build/signoff/sram/spec")
    if not spec_folder.is_dir():
        print(f"bench_times: {spec_folder} is missing", file=sys.stderr)
        return 1
    try:
        times = collect(spec_folder)
    except ValueError as exc:
        print(f"bench_times: {exc}", file=sys.stderr)
        return 1
    total = 0.0
    print(f"Bench times of {spec_folder} (minutes, from the run folders' file times):")
    for bench, corners in times.items():
        cells = "  ".join(f"{corner} {seconds / 60:.1f}" for corner, seconds in corners.items())
        subtotal = sum(corners.values())
        total += subtotal
        print(f"  {bench:12s} {subtotal / 60:6.1f}   {cells}")
    print(f"  {'all benches':12s} {total / 60:6.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
