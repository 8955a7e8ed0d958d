"""Run times of a sign-off's benches"""

import sys
from collections import defaultdict
from pathlib import Path

STARTS = ("run.sp", "command.log.cmd")


def run_seconds(folder):
    """Seconds from a run's first written file to its last."""
    files = [path for path in folder.iterdir() if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name in STARTS]
    if not starts:
        return None
    return max(path.stat().st_mtime for path in files) - min(starts)


def main(out):
    spec = Path(out) / "spec"
    if not spec.is_dir():
        print(f"cpu_times: no runs under {spec}", file=sys.stderr)
        return 1
    totals = defaultdict(float)
    longest = (0.0, "")
    print("Each run is one ngspice thread; its wall time is listed, which is its")
    print("CPU time as long as no more runs than cores are started.")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = run_seconds(run)
            if seconds is None:
                continue
            totals[bench.name] += seconds
            longest = max(longest, (seconds, f"{bench.name}/{run.name}"))
            print(f"  {bench.name:10s} {run.name:45s} {seconds:8.1f} s")
    if not totals:
        print("cpu_times: no finished runs", file=sys.stderr)
        return 1
    for name, seconds in sorted(totals.items()):
        print(f"bench {name:10s} {seconds / 60:8.1f} min in all")
    print(f"all benches {sum(totals.values()) / 60:.1f} min; longest run {longest[1]}, "
          f"{longest[0] / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/keelmix"))
