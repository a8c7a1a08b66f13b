#!/usr/bin/env python3
# Read butterfly figure

import argparse
import pathlib
import re
import subprocess
import sys
import time
import tomllib

import numpy

from snm_rotated import ROOT_HALF, crossings, load_curve, read_table, rotate

try:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.patches import Rectangle
except ImportError:
    pyplot = None

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/sram6t.toml"
TOLERANCE_MV = 0.5


class Failure(Exception):
    pass


def report(message):
    print(f"butterfly: {message}", flush=True)


def corner_supply(corner):
    # follow the includes of the configuration to the corner
    files = [ROOT / CONFIG]
    while files:
        path = files.pop()
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise Failure(f"cannot read {path}: {error}") from None
        for entry in table.get("corner", []):
            if entry.get("name") == corner:
                return float(entry["vdd"])
        include = table.get("include", [])
        files.extend(ROOT / name for name in ([include] if isinstance(include, str) else include))
    raise Failure(f"no corner {corner} in {CONFIG} or its includes")


def simulate(corner):
    command = ["signoff", "sim", CONFIG, "snm", "--corner", corner, "--samples", "0"]
    report("running " + " ".join(command))
    start = time.time()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise Failure(f"cannot run signoff: {error}") from None
    for line in result.stdout.splitlines():
        print(f"  {line}", flush=True)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise Failure(f"signoff sim exited with {result.returncode}")

    # find the run folder from the closing line
    match = re.search(r"runs in (\S+)", result.stdout)
    if not match:
        raise Failure("signoff sim did not say where its runs are")
    folder = ROOT / match.group(1) / "snm" / corner

    # Refuse curves older than this run, because a failed run can leave the
    # files of an earlier one in place.
    for name in ("read_q.dat", "read_qb.dat"):
        path = folder / name
        if not path.is_file():
            raise Failure(f"signoff sim left no {path}")
        if path.stat().st_mtime < start - 1:
            raise Failure(f"{path} is older than this run")
    return folder


def read_curves(folder, supply):
    curves = {}
    for name in ("read_q", "read_qb"):
        path = folder / f"{name}.dat"
        try:
            table = read_table(path)
        except ValueError as error:
            raise Failure(str(error)) from None
        try:
            values_in, values_out = load_curve(name, *table)
        except ValueError as error:
            raise Failure(f"{path}: {error}") from None
        if abs(values_in[0]) > 0.01 * supply or abs(values_in[-1] - supply) > 0.01 * supply:
            raise Failure(f"{path} sweeps from {values_in[0]} V to {values_in[-1]} V, not from 0 to {supply} V")
        curves[name] = (values_in, values_out)
    return curves


def inscribed(curves, supply):
    # place both curves in the Q-QB plane, clamped to the rails
    q_in, q_out = curves["read_q"]
    qb_in, qb_out = curves["read_qb"]
    q_out = numpy.clip(q_out, 0.0, supply)
    qb_out = numpy.clip(qb_out, 0.0, supply)
    forced_q = rotate(q_in, q_out, "read_q")
    forced_qb = rotate(qb_out, qb_in, "read_qb")

    # sample both on every data point of the shared range
    low = max(forced_q[0][0], forced_qb[0][0])
    high = min(forced_q[0][-1], forced_qb[0][-1])
    if high < low:
        raise Failure("the read curves share no 45 degree line")
    u = numpy.concatenate((forced_q[0], forced_qb[0], [low, high]))
    u = numpy.unique(u[(u >= low) & (u <= high)])
    along_q = numpy.interp(u, *forced_q)
    along_qb = numpy.interp(u, *forced_qb)
    gap = along_q - along_qb
    try:
        before, after = crossings(gap)
    except ValueError as error:
        raise Failure(f"the read curves give {error}") from None

    # The lower lobe lies at negative u, where the read_qb curve is the outer one.
    squares = {}
    for name, first, last, sense in (("lower", after[0], before[1], -1), ("upper", after[1], before[2], 1)):
        lobe = sense * gap[first:last + 1]
        if lobe.max() <= 0:
            raise Failure(f"the {name} lobe lies on the wrong side of its curves")
        index = first + int(numpy.argmax(lobe))

        # take the diagonal's ends on both curves
        ends = []
        for w in (along_q[index], along_qb[index]):
            ends.append(((w - u[index]) * ROOT_HALF, (w + u[index]) * ROOT_HALF))
        (q_x, q_y), (qb_x, qb_y) = ends
        side = abs(q_x - qb_x)
        squares[name] = {
            "side_mv": 1000.0 * side,
            "corner": (min(q_x, qb_x), min(q_y, qb_y)),
            "side": side,
            "ends": ends,
        }
    return squares


def extractor_lobes(folder, supply):
    command = [str(ROOT / "bin" / "ishlobe"), "snm-post", "--dir", str(folder), "--vdd", repr(supply)]
    report("running bin/ishlobe snm-post on the same curves")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise Failure(f"cannot run bin/ishlobe: {error}") from None
    if result.returncode != 0:
        raise Failure(f"snm-post exited with {result.returncode}: {result.stderr.strip()}")
    match = re.search(r"^read lobes: upper ([-+.\deE]+) mV, lower ([-+.\deE]+) mV$", result.stdout, re.MULTILINE)
    if not match:
        raise Failure(f"snm-post printed no read lobes: {result.stdout.strip()}")
    return {"upper": float(match.group(1)), "lower": float(match.group(2))}


def draw(curves, squares, supply, corner, path):
    figure, axes = pyplot.subplots(figsize=(5, 5), dpi=100)
    q_in, q_out = curves["read_q"]
    qb_in, qb_out = curves["read_qb"]
    axes.plot(q_in, q_out, color="tab:blue", linewidth=1.4, label="QB, Q forced (read_q)")
    axes.plot(qb_out, qb_in, color="tab:red", linewidth=1.4, label="Q, QB forced (read_qb)")

    # draw the squares and their sides
    for name, square in squares.items():
        x, y = square["corner"]
        side = square["side"]
        axes.add_patch(Rectangle((x, y), side, side, fill=False, edgecolor="black", linewidth=1.2))
        for end_x, end_y in square["ends"]:
            axes.plot(end_x, end_y, marker="o", markersize=3, color="black")
        text = f"{name} lobe\n{square['side_mv']:.1f} mV"
        if name == "upper":
            axes.text(x + side + 0.04, y + side, text, fontsize=9, va="top", ha="left")
        else:
            axes.text(x + side / 2, y - 0.14, text, fontsize=9, va="top", ha="center")

    axes.set_xlim(0.0, supply)
    axes.set_ylim(0.0, supply)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Read butterfly at {corner}, extracted leaf", fontsize=11)
    axes.grid(color="0.85", linewidth=0.6)
    axes.legend(loc="upper right", fontsize=8, frameon=True)
    figure.tight_layout()

    # Drop matplotlib's version stamp so that a rerun on the same curves gives the same file.
    metadata = {"Software": None, "Source": "tools/butterfly_plot.py from signoff sim snm " + corner}
    figure.savefig(path, dpi=100, metadata=metadata, pil_kwargs={"optimize": True})
    pyplot.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the read butterfly of the extracted leaf with both inscribed squares.")
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--dir", type=pathlib.Path, help="draw from the curves of an earlier run in this folder")
    parser.add_argument("--out", type=pathlib.Path, help="default doc/sram6t_butterfly_CORNER.png")
    options = parser.parse_args(arguments)
    path = options.out or ROOT / "doc" / f"sram6t_butterfly_{options.corner}.png"

    try:
        if pyplot is None:
            raise Failure("matplotlib is missing, install it with 'python3 -m pip install matplotlib'")
        supply = corner_supply(options.corner)
        folder = options.dir.resolve() if options.dir else simulate(options.corner)

        # measure both squares
        report(f"reading the read curves in {folder}")
        curves = read_curves(folder, supply)
        squares = inscribed(curves, supply)

        # compare with the project's extractor
        extractor = extractor_lobes(folder, supply)
        for name in ("upper", "lower"):
            own = squares[name]["side_mv"]
            difference = own - extractor[name]
            report(f"{name} lobe {own:.3f} mV, extractor {extractor[name]:.3f} mV, difference {difference:+.3f} mV")
            if abs(difference) > TOLERANCE_MV:
                raise Failure(f"the {name} square differs from the extractor by more than {TOLERANCE_MV} mV")
        for name in ("upper", "lower"):
            x, y = squares[name]["corner"]
            side = squares[name]["side"]
            report(f"{name} square from ({x:.4f} V, {y:.4f} V) to ({x + side:.4f} V, {y + side:.4f} V)")

        # draw the figure
        draw(curves, squares, supply, options.corner, path)
    except Failure as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    report(f"wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
