"""Frequency against vtune for every bank code at tt, from a run of benches/tuning.sp."""
import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tuning.sp"
CODES = 16
POINTS = 13


class LogError(Exception):
    pass


def parse_log(text):
    """curves from the deck's 'tune CODE VTUNE MHZ' lines, as {code: [(vtune, mhz), ...]}"""
    curves = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("error:"):
            raise LogError(f"line {number}: {line}")
        if not line.startswith("tune "):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise LogError(f"line {number}: expected 'tune CODE VTUNE MHZ', got {line!r}")
        try:
            code, vtune, mhz = int(fields[1]), float(fields[2]), float(fields[3])
        except ValueError as error:
            raise LogError(f"line {number}: {error}") from None
        if not 0 <= code < CODES:
            raise LogError(f"line {number}: code {code} out of range")
        curves.setdefault(code, []).append((vtune, mhz))
    missing = [code for code in range(CODES) if len(curves.get(code, [])) != POINTS]
    if missing:
        raise LogError(f"codes without {POINTS} points: {missing}")
    return {code: sorted(points) for code, points in curves.items()}


def run_deck(folder):
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "tuning.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise LogError(f"ngspice exited with {result.returncode}; see {log}")
    return log


def plot(curves, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    colours = plt.get_cmap("viridis")
    for code in range(CODES):
        vtune = [point[0] for point in curves[code]]
        mhz = [point[1] / 1e3 for point in curves[code]]
        axes.plot(vtune, mhz, marker=".", linewidth=1, color=colours(code / (CODES - 1)),
                  label=f"{code}")
    supply = max(point[0] for point in curves[0])
    for share in (1 / 6, 5 / 6):
        axes.axvline(share * supply, color="grey", linestyle=":", linewidth=1)
    axes.axvline(supply / 2, color="grey", linestyle="--", linewidth=1)
    axes.axhspan(1.95, 2.05, color="orange", alpha=0.15, linewidth=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("free-running frequency (GHz)")
    axes.set_title("tuning curves, tt 27 C, schematic (benches/tuning.sp)", fontsize=10)
    axes.legend(title="code", fontsize=6, title_fontsize=7, ncol=2, loc="upper right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", type=Path, help="a finished run's log, in place of a new run")
    parser.add_argument("--rundir", type=Path, default=ROOT / "build" / "tuning")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img" / "tuning_tt.png")
    args = parser.parse_args(argv)
    try:
        log = args.log or run_deck(args.rundir)
        curves = parse_log(log.read_text())
    except (LogError, OSError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    plot(curves, args.out)
    print(f"wrote {args.out} from {log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
