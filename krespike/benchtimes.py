import argparse
import sys
from pathlib import Path


class BenchTimesError(RuntimeError):
    pass


def run_span(folder):
    """Seconds from the first file that a run wrote to the last, one thread a run."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
    if not times:
        raise BenchTimesError(f"{folder}: no files")
    return max(times) - min(times)


def bench_times(build):
    """(bench, runs, total minutes, longest run in minutes) for every bench under build/spec."""
    spec = Path(build) / "spec"
    if not spec.is_dir():
        raise BenchTimesError(f"{spec}: missing")
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        spans = [run_span(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not spans:
            raise BenchTimesError(f"{bench}: no run folders")
        rows.append((bench.name, len(spans), sum(spans) / 60, max(spans) / 60))
    if not rows:
        raise BenchTimesError(f"{spec}: no benches")
    return rows


def table(rows):
    lines = [f"{'bench':<20} {'runs':>5} {'minutes':>9} {'longest':>9}"]
    lines += [f"{name:<20} {runs:>5} {total:>9.1f} {longest:>9.1f}" for name, runs, total, longest in rows]
    total = sum(row[2] for row in rows)
    lines.append(f"{'all runs':<20} {sum(row[1] for row in rows):>5} {total:>9.1f}")
    lines.append(f"on two cores at least {total / 2:.1f} minutes")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time of each bench's runs in a sign-off build folder")
    parser.add_argument("build", help="for example build/signoff/krespikeamp")
    arguments = parser.parse_args(argv)
    try:
        print(table(bench_times(arguments.build)))
    except (BenchTimesError, OSError) as error:
        print(f"benchtimes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
