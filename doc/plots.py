"""Datasheet plots from the tables that the benches of a signoff run wrote."""
import argparse
import csv
import functools
import math
import os
import subprocess
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "fast_hot": "tab:red"}
SAMPLE_COLUMNS = ["seed", "vref_m40", "vref_27", "vref_125", "box_tc_ppm",
                  "vtemp_m40", "vtemp_27", "vtemp_125", "status"]
LOOPS = {
    "core": ("core loop (error amplifier)", "core_pm_deg"),
    "vref": ("VREF follower", "vref_buf_pm_deg"),
    "vtemp": ("VTEMP follower", "vtemp_buf_pm_deg"),
}
LARGEST_PNG = 100_000
RAMPS = {
    "startup_fast": [("0.3u", 0.3e-6), ("3u", 3e-6), (None, 10e-6), ("30u", 30e-6)],
    "startup_slow": [("300u", 300e-6), (None, 1e-3)],
}


class PlotError(Exception):
    pass


def number(path, line_number, word):
    try:
        value = float(word)
    except ValueError:
        raise PlotError(f"{path}:{line_number}: not a number '{word}'") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}:{line_number}: not a finite number '{word}'")
    return value


# a wrdata table: an optional header line of names, then rows of numbers
def read_table(path, columns, least=2, comment=False):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    rows = []
    with open(path) as table:
        for line_number, line in enumerate(table, 1):
            words = line.split()
            if not words:
                continue
            if comment and words[0].startswith("#"):
                if rows:
                    raise PlotError(f"{path}:{line_number}: comment among the rows")
                continue
            if not rows and not comment and not looks_numeric(words[0]):
                continue
            if len(words) != columns:
                raise PlotError(f"{path}:{line_number}: expected {columns} columns, got {len(words)}")
            rows.append([number(path, line_number, word) for word in words])
    if len(rows) < least:
        raise PlotError(f"{path}: {len(rows)} rows, fewer than {least}")
    return rows


def looks_numeric(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def column(rows, index):
    return [row[index] for row in rows]


# a sweep or record whose first column must rise from row to row
def read_curve(path, columns):
    rows = read_table(path, columns)
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise PlotError(f"{path}: the first column does not rise from row to row")
    return rows


# The temp bench writes two pieces that both start at the corner's own temperature,
# so the rows are sorted and the repeated point is kept once.
def read_sweep(path):
    rows = {}
    for row in read_table(path, 4):
        rows.setdefault(row[0], row)
    rows = [rows[key] for key in sorted(rows)]
    if rows[0][0] != -40 or rows[-1][0] != 125:
        raise PlotError(f"{path}: sweep runs from {rows[0][0]:g} to {rows[-1][0]:g} C, not -40 to 125 C")
    return rows


def read_samples(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as table:
        reader = csv.reader(table)
        header = next(reader, None)
        if header != SAMPLE_COLUMNS:
            raise PlotError(f"{path}: header is not {','.join(SAMPLE_COLUMNS)}")
        total = 0
        good = []
        for row in reader:
            if not row:
                continue
            total += 1
            if len(row) != len(SAMPLE_COLUMNS):
                raise PlotError(f"{path}:{reader.line_num}: expected {len(SAMPLE_COLUMNS)} fields, got {len(row)}")
            if row[-1] != "ok":
                continue
            values = [number(path, reader.line_num, word) for word in row[1:-1]]
            good.append(dict(zip(SAMPLE_COLUMNS[1:-1], values)))
    if not good:
        raise PlotError(f"{path}: no sample with status ok among {total}")
    return good, total


def read_ratio(path):
    rows = read_table(path, 5, comment=True)
    supplies = {}
    for row in rows:
        supplies.setdefault(row[1], []).append(row)
    for supply in supplies.values():
        supply.sort()
    return supplies


# the posts refuse a run whose operating point fell back to a transient one, and so do the plots
def check_log(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path, errors="replace") as log:
        if "Transient op started" in log.read():
            raise PlotError(f"{path}: an operating point fell back to a transient one")


# one figure from the "name = value" lines that a bench's post printed
def read_figure(path, name):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as log:
        for line_number, line in enumerate(log, 1):
            words = line.split()
            if len(words) == 3 and words[0] == name and words[1] == "=":
                return number(path, line_number, words[2])
    raise PlotError(f"{path}: no line '{name} = ...'")


def read_png(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path, "rb") as picture:
        if picture.read(8) != b"\x89PNG\r\n\x1a\n":
            raise PlotError(f"{path}: not a PNG")


# least-squares line, and each point's distance from it in % of the line's span
def line_deviation(xs, ys):
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
             / sum((x - mean_x) ** 2 for x in xs))
    span = abs(slope) * (max(xs) - min(xs))
    return [(y - mean_y - slope * (x - mean_x)) / span * 100 for x, y in zip(xs, ys)]


def finish(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)


def corner_label(corners, name, swept=None):
    corner = corners[name]
    parts = [corner["process"]] if corner["process"] != name else []
    parts.append(f"{corner['vdd']:g} V")
    if swept != "temp":
        parts.append(f"{corner['temp']:g} C")
    return f"{name} ({', '.join(parts)})"


def read_corners():
    path = os.path.join(ROOT, "signoff", "kragap.limits.toml")
    try:
        with open(path, "rb") as limits:
            corners = {corner["name"]: corner for corner in tomllib.load(limits)["corner"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: no corner table ({error})") from None
    for name in CORNERS:
        if name not in corners:
            raise PlotError(f"{path}: no corner {name}")
    return corners


def commit(path):
    head = subprocess.run(["git", "-C", path, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return ""
    changed = subprocess.run(["git", "-C", path, "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True)
    return f", tree at {head.stdout.strip()}" + (" with uncommitted changes" if changed.stdout.strip() else "")


# the run a plot came from, named after the folder that signoff made for it
def describe_run(spec):
    run = os.path.dirname(os.path.abspath(spec))
    if not os.path.isfile(os.path.join(run, ".signoff")):
        return f"the tables under {spec}" + commit(spec)
    name, _, bench = os.path.basename(run).partition(".sim.")
    text = f"signoff sim signoff/{name}.toml {bench}" if bench else f"signoff run signoff/{name}.toml"
    return text + commit(spec)


def describe_file(path):
    path = os.path.abspath(path)
    shown = os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path
    return shown + commit(os.path.dirname(path))


class Plots:
    def __init__(self, options):
        self.spec = options.spec
        self.out = options.out
        self.mismatch = options.mismatch
        self.ratio = options.ratio
        self.run = options.run
        self.corners = None
        self.read = []
        self.failures = []

    # a reader's error is kept and the next file read, so one pass names every bad input
    def attempt(self, reader, *arguments):
        try:
            return reader(*arguments)
        except PlotError as error:
            self.failures.append(str(error))
            return None

    def bench_file(self, bench, corner, name):
        log = os.path.join(self.spec, bench, corner, "run.log")
        if log not in self.read:
            self.read.append(log)
            self.attempt(check_log, log)
        path = os.path.join(self.spec, bench, corner, name)
        self.read.append(path)
        return path

    def other_file(self, path):
        self.read.append(path)
        return path

    def figure(self, rows=1, columns=1, **keywords):
        figure, axes = plt.subplots(rows, columns, figsize=(6, 4), dpi=100, **keywords)
        return figure, axes

    # every figure names its run and generator at the foot
    def save(self, figure, name, source):
        # a long source is wrapped so that the whole of it stays on the picture
        foot = textwrap.wrap(f"doc/plots.py from {source}", width=120)
        figure.text(0.01, 0.01, "\n".join(foot), fontsize=6, color="dimgray")
        figure.tight_layout(rect=(0, 0.03 * len(foot), 1, 1))
        path = os.path.join(self.out, name)
        figure.savefig(path, dpi=100, metadata={"Software": None})
        plt.close(figure)
        size = os.path.getsize(path)
        if size > LARGEST_PNG:
            raise PlotError(f"{path}: {size} bytes, over {LARGEST_PNG}")
        return path

    def vref_temp(self):
        sweeps = {corner: self.attempt(read_sweep, self.bench_file("temp", corner, "temp.dat")) for corner in CORNERS}
        samples, total = self.attempt(read_samples, self.other_file(self.mismatch)) or (None, None)

        def draw():
            figure, axes = self.figure()
            for corner, rows in sweeps.items():
                axes.plot(column(rows, 0), column(rows, 1), color=COLOURS[corner],
                          label=corner_label(self.corners, corner, "temp"))
            temperatures = [-40, 27, 125]
            for key, marker, word in (("min", "^", "lowest"), ("max", "v", "highest")):
                pick = min if key == "min" else max
                values = [pick(sample[f"vref_{suffix}"] for sample in samples) for suffix in ("m40", "27", "125")]
                axes.plot(temperatures, values, linestyle="none", marker=marker, color="black",
                          label=f"slow_cold mismatch,\n{word} of {len(samples)}")
            axes.set_xlabel("temperature (C)")
            axes.set_ylabel("VREF (V)")
            axes.set_title("VREF against temperature", fontsize=10)
            axes.grid(True, alpha=0.3)
            axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1))
            source = f"{self.run}; {describe_file(self.mismatch)}, {len(samples)} of {total} samples with status ok"
            return self.save(figure, "vref_temp.png", source)
        return draw

    def vtemp_temp(self):
        sweeps = {corner: self.attempt(read_sweep, self.bench_file("temp", corner, "temp.dat")) for corner in CORNERS}

        def draw():
            figure, (upper, lower) = self.figure(2, 1, sharex=True)
            for corner, rows in sweeps.items():
                temperatures = column(rows, 0)
                vtemp = column(rows, 2)
                label = corner_label(self.corners, corner, "temp")
                upper.plot(temperatures, vtemp, color=COLOURS[corner], label=label)
                lower.plot(temperatures, line_deviation(temperatures, vtemp), color=COLOURS[corner], label=label)
            upper.set_ylabel("VTEMP (V)")
            upper.set_title("VTEMP against temperature, and its deviation from a straight line", fontsize=10)
            upper.legend(fontsize=7)
            lower.set_ylabel("deviation (% of span)")
            lower.set_xlabel("temperature (C)")
            for axes in (upper, lower):
                axes.grid(True, alpha=0.3)
            return self.save(figure, "vtemp_temp.png", self.run)
        return draw

    def ratio_error(self):
        supplies = self.attempt(read_ratio, self.other_file(self.ratio))

        def draw():
            figure, axes = self.figure()
            for supply in sorted(supplies):
                rows = supplies[supply]
                axes.plot(column(rows, 0), column(rows, 3), marker=".", label=f"{supply:g} V")
            axes.set_xlabel("temperature (C)")
            axes.set_ylabel("deviation (LSB)")
            axes.set_title("8-bit ratio code, deviation from the line fitted at the nominal supply", fontsize=10)
            axes.grid(True, alpha=0.3)
            axes.legend(title="supply", fontsize=7, title_fontsize=7)
            return self.save(figure, "ratio_error.png", describe_file(self.ratio))
        return draw

    # the 1 kHz and 100 kHz figures are marked from psrr.dat, as post.tcl reads them
    def psrr(self):
        curves = {}
        figures = {}
        for corner in CORNERS:
            curves[corner] = self.attempt(read_curve, self.bench_file("psrr", corner, "psrr_curve.dat"), 3)
            rows = self.attempt(read_table, self.bench_file("psrr", corner, "psrr.dat"), 5, 1)
            figures[corner] = rows and rows[0][:2]

        def draw():
            figure, axes = self.figure()
            for corner, rows in curves.items():
                axes.semilogx(column(rows, 0), column(rows, 1), color=COLOURS[corner],
                              label=f"VREF, {corner_label(self.corners, corner)}")
                axes.semilogx(column(rows, 0), column(rows, 2), color=COLOURS[corner], linestyle="--",
                              label=f"VTEMP, {corner}")
                axes.plot([1e3, 1e5], figures[corner], linestyle="none", marker="o", color=COLOURS[corner])
            finish(axes, "frequency (Hz)", "PSRR (dB)",
                   "Supply rejection at VREF and VTEMP (dots: VREF's 1 kHz and 100 kHz figures)")
            return self.save(figure, "psrr.png", self.run)
        return draw

    def loop(self, name):
        title, margin = LOOPS[name]
        curves = {}
        margins = {}
        for corner in CORNERS:
            curves[corner] = self.attempt(read_curve, self.bench_file("loop", corner, f"loop_{name}.dat"), 3)
            margins[corner] = self.attempt(read_figure, self.bench_file("loop", corner, "command.log"), margin)

        def draw():
            figure, (upper, lower) = self.figure(2, 1, sharex=True)
            for corner, rows in curves.items():
                # whole turns taken off, as post.tcl does before it reads the margin
                turns = round(rows[0][2] / 360)
                phases = [phase - 360 * turns for phase in column(rows, 2)]
                label = f"{corner_label(self.corners, corner)}, margin {margins[corner]:.1f} deg"
                upper.semilogx(column(rows, 0), column(rows, 1), color=COLOURS[corner], label=label)
                lower.semilogx(column(rows, 0), phases, color=COLOURS[corner], label=label)
            upper.axhline(0, color="black", linewidth=0.6)
            lower.axhline(-180, color="black", linewidth=0.6)
            upper.set_ylabel("gain (dB)")
            upper.set_title(f"Loop gain and phase, {title}", fontsize=10)
            lower.legend(fontsize=7, loc="lower left")
            lower.set_ylabel("phase (deg)")
            lower.set_xlabel("frequency (Hz)")
            for axes in (upper, lower):
                axes.grid(True, alpha=0.3)
            return self.save(figure, f"loop_{name}.png", self.run)
        return draw

    def startup(self):
        records = {}
        for bench in ("startup_fast", "startup_slow"):
            for corner in CORNERS:
                records[bench, corner] = self.attempt(read_curve, self.bench_file(bench, corner, "settle.dat"), 3)

        def draw():
            figure, panels = self.figure(1, 2, sharey=True)
            # the fast panel is cut to the first 50 us of its 150 us record so the ramp can be seen
            for axes, bench, title, shown in zip(panels, ("startup_fast", "startup_slow"),
                                                 ("10 us supply ramp, first 50 us", "1 ms supply ramp"), (50, None)):
                for corner in CORNERS:
                    rows = records[bench, corner]
                    times = [time * 1e6 for time in column(rows, 0)]
                    axes.plot(times, column(rows, 1), color=COLOURS[corner], label=corner_label(self.corners, corner))
                    axes.plot(times, column(rows, 2), color=COLOURS[corner], linestyle="--")
                if shown:
                    axes.set_xlim(0, shown)
                axes.set_title(title, fontsize=9)
                axes.set_xlabel("time (us)")
                axes.grid(True, alpha=0.3)
            panels[0].set_ylabel("VREF, and VTEMP dashed (V)")
            panels[0].legend(fontsize=7)
            figure.suptitle("VREF and VTEMP at start-up, supply ramped from 0 V", fontsize=10)
            return self.save(figure, "startup.png", self.run)
        return draw

    # the figures that post.tcl printed for each ramp, from the runs that the rows' at
    # values made (folder CORNER_tramp_VALUE; the bench's own ramp in CORNER)
    def overshoot(self):
        figures = {}
        for corner in CORNERS:
            for bench, ramps in RAMPS.items():
                for ramp, seconds in ramps:
                    folder = corner if ramp is None else f"{corner}_tramp_{ramp}"
                    log = self.bench_file(bench, folder, "command.log")
                    figures[corner, seconds] = [self.attempt(read_figure, log, name)
                                                for name in ("overshoot_pct", "vtemp_over_mv")]

        def draw():
            figure, panels = self.figure(1, 2)
            ramps = sorted({seconds for corner, seconds in figures})
            for corner in CORNERS:
                for index, axes in enumerate(panels):
                    axes.semilogx([seconds * 1e6 for seconds in ramps],
                                  [figures[corner, seconds][index] for seconds in ramps],
                                  marker="o", color=COLOURS[corner], label=corner_label(self.corners, corner))
            for axes, budget, label in zip(panels, (5, 52), ("VREF overshoot (%)", "VTEMP above its final value (mV)")):
                axes.axhline(budget, color="black", linestyle=":", linewidth=1)
                axes.set_xlabel("supply ramp from 0 V (us)")
                axes.set_ylabel(label)
                axes.grid(True, alpha=0.3)
            panels[0].legend(fontsize=7)
            figure.suptitle("Start-up overshoot against the supply's ramp time (dotted: budget)", fontsize=10)
            return self.save(figure, "overshoot.png", self.run)
        return draw

    # VREF less its operating point at 2.7 V, as post.tcl reads the record
    def supply_step(self):
        records = {}
        references = {}
        for corner in CORNERS:
            records[corner] = self.attempt(read_curve, self.bench_file("supply_step", corner, "step.dat"), 2)
            rows = self.attempt(read_table, self.bench_file("supply_step", corner, "step_ref.dat"), 4, 1)
            references[corner] = rows and rows[0]

        def draw():
            figure, axes = self.figure()
            for corner in CORNERS:
                reference = references[corner][2]
                rows = records[corner]
                axes.plot([time * 1e6 for time in column(rows, 0)], [(value - reference) * 1e3 for value in column(rows, 1)],
                          color=COLOURS[corner], label=corner_label(self.corners, corner))
            rise, fall = references[CORNERS[0]][:2]
            for start, text in ((rise, "2.7 to 3.6 V"), (fall, "3.6 to 2.7 V")):
                axes.axvspan(start * 1e6, start * 1e6 + 1, color="gray", alpha=0.3)
                axes.annotate(text, (start * 1e6 + 1.5, 0), fontsize=7, color="dimgray")
            finish(axes, "time (us)", "VREF less its operating point (mV)",
                   "VREF through supply steps with 1 us edges (shaded)")
            return self.save(figure, "supply_step.png", self.run)
        return draw

    def mismatch_histograms(self):
        samples, total = self.attempt(read_samples, self.other_file(self.mismatch)) or (None, None)

        def draw():
            figure, (left, right) = self.figure(1, 2)
            for axes, key, label, unit, scale in ((left, "vref_27", "VREF at 27 C (V)", "mV", 1e3),
                                                  (right, "box_tc_ppm", "box TC (ppm/C)", "ppm/C", 1)):
                values = [sample[key] for sample in samples]
                mean = sum(values) / len(values)
                sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / max(len(values) - 1, 1))
                axes.hist(values, bins=min(30, max(5, len(values) // 10)), color="tab:blue")
                axes.set_xlabel(label)
                axes.set_title(f"mean {mean:.4g}, sigma {sigma * scale:.3g} {unit}", fontsize=8)
                axes.grid(True, alpha=0.3)
            left.set_ylabel("samples")
            figure.suptitle("Mismatch at slow_cold: VREF at 27 C and box TC over -40 to 125 C", fontsize=10)
            source = f"{describe_file(self.mismatch)}, {len(samples)} of {total} samples with status ok"
            return self.save(figure, "mismatch_hist.png", source)
        return draw

    def layout(self):
        path = self.other_file(os.path.join(ROOT, "doc", "kragap_core_layout.png"))
        self.attempt(read_png, path)
        return lambda: f"{path} is present"


PLOTS = ["vref_temp", "vtemp_temp", "ratio_error", "psrr", "loop", "startup", "overshoot", "supply_step", "mismatch",
         "layout"]


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a signoff run of signoff/kragap.toml")
    parser.add_argument("spec", help="the run's spec/ folder, holding BENCH/CORNER/")
    parser.add_argument("--mismatch", default=os.path.join(ROOT, "build", "mismatch_300", "samples.csv"))
    parser.add_argument("--ratio", default=os.path.join(ROOT, "build", "ratio", "ratio.dat"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--run", help="the run as each plot names it; by default from the spec folder")
    parser.add_argument("--only", nargs="+", choices=PLOTS, help="these plots and no others")
    options = parser.parse_args()
    if not os.path.isdir(options.spec):
        sys.exit(f"plots.py: {options.spec}: no such folder")
    if options.run is None:
        options.run = describe_run(options.spec)

    plots = Plots(options)
    readers = {
        "vref_temp": [plots.vref_temp],
        "vtemp_temp": [plots.vtemp_temp],
        "ratio_error": [plots.ratio_error],
        "psrr": [plots.psrr],
        "loop": [functools.partial(plots.loop, name) for name in LOOPS],
        "startup": [plots.startup],
        "overshoot": [plots.overshoot],
        "supply_step": [plots.supply_step],
        "mismatch": [plots.mismatch_histograms],
        "layout": [plots.layout],
    }

    # every input of every chosen plot is read before anything is drawn
    drawings = []
    failures = []
    try:
        plots.corners = read_corners()
    except PlotError as error:
        failures.append(str(error))
    for name in options.only or PLOTS:
        for reader in readers[name]:
            plots.read = []
            drawings.append((reader(), plots.read))
    failures = list(dict.fromkeys(failures + plots.failures))
    if failures:
        for failure in failures:
            print(f"plots.py: {failure}", file=sys.stderr)
        sys.exit(1)

    os.makedirs(options.out, exist_ok=True)
    for draw, read in drawings:
        try:
            print(draw())
        except PlotError as error:
            sys.exit(f"plots.py: {error}")
        for path in read:
            print(f"  read {path}")


if __name__ == "__main__":
    main()
