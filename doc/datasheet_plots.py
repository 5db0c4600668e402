#!/usr/bin/env python3
"""Draw the datasheet's wake-up, load-step and offset plots from signoff sim runs."""

import argparse
import glob
import inspect
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import figures  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SIZE = (6.4, 4.2)
DPI = 100

# away from typ signoff also names the passives' corners after the temperature
HEADER = re.compile(r"^\* run at (\S+), (\S+) V, (\S+) C(?:, .*)?$")
PARAM = re.compile(r"^\.param (\w+)=(\S+)$")
DECK_PARAM = re.compile(r"^\.param (\w+) = (\S+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PRINTED = {"undershoot_mv": "undershoot {:.1f} mV", "overshoot_mv": "overshoot {:.1f} mV",
           "t_settle_us": "settled in {:.2f} us"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class RunError(Exception):
    pass


# The step and enable instants come from benches/figures.py, which measures the same runs.
def default(function, name):
    return inspect.signature(function).parameters[name].default


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    try:
        return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    except (AttributeError, ValueError):
        raise RunError(f"not a SPICE number: {text!r}") from None


def milliamps(text):
    return f"{spice_number(text) * 1e3:g} mA"


# run folders

class Run:
    def __init__(self, folder):
        self.folder = folder
        deck = os.path.join(folder, "run.sp")
        if not os.path.isfile(deck):
            raise RunError(f"no run.sp in {folder}")
        with open(deck) as handle:
            lines = handle.read().splitlines()
        match = HEADER.match(lines[0]) if lines else None
        if not match:
            raise RunError(f"{deck}: first line is not signoff's run header")
        self.process, self.vdd, self.temp = match.groups()
        # signoff writes its own values as name=value around the deck, which
        # override the deck's defaults (written name = value)
        self.params = {}
        defaults = {}
        for line in lines:
            match = PARAM.match(line)
            if match:
                self.params[match.group(1)] = match.group(2)
            match = DECK_PARAM.match(line)
            if match:
                defaults.setdefault(match.group(1), match.group(2))
        self.params = {**defaults, **self.params}

    @property
    def conditions(self):
        return f"{self.process}, {self.vdd} V, {self.temp} C"

    def param(self, name):
        if name not in self.params:
            raise RunError(f"{self.folder}/run.sp sets no parameter {name}")
        return self.params[name]

    def wave(self):
        try:
            return figures.load_wave(os.path.join(self.folder, "wave.txt"))
        except figures.WaveError as problem:
            raise RunError(str(problem)) from None

    def printed(self, log, names):
        """Figures printed as "name = value" in one of the run's logs, each exactly once."""
        path = os.path.join(self.folder, log)
        if not os.path.isfile(path):
            raise RunError(f"no {log} in {self.folder}")
        found = {}
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match and match.group(1) in names:
                    if match.group(1) in found:
                        raise RunError(f"{path}: {match.group(1)} printed twice")
                    try:
                        found[match.group(1)] = float(match.group(2))
                    except ValueError:
                        raise RunError(f"{path}: {match.group(1)} is not a number") from None
        missing = [name for name in names if name not in found]
        if missing:
            raise RunError(f"{path}: no {', '.join(missing)}")
        return found


def bench_runs(out, bench, corner, count=None):
    """The run folders of a bench at one corner under a signoff sim --out or signoff run folder."""
    folders = sorted(
        path for path in glob.glob(os.path.join(out, "spec", bench, "*"))
        if os.path.isdir(path)
        and (os.path.basename(path) == corner or os.path.basename(path).startswith(corner + "_"))
    )
    if not folders:
        raise RunError(f"no runs of {bench} at {corner} under {out}/spec/{bench}")
    if count is not None and len(folders) != count:
        raise RunError(f"{out}/spec/{bench} holds {len(folders)} runs, expected {count}")
    runs = [Run(folder) for folder in folders]
    conditions = {run.conditions for run in runs}
    if len(conditions) != 1:
        raise RunError(f"the runs of {bench} under {out} are at several corners: {sorted(conditions)}")
    return runs


# drawing

def caption(fig, run_name, bench, run):
    text = f"Run {run_name}: bench {bench} at {run.conditions}, drawn by doc/datasheet_plots.py"
    fig.text(0.01, 0.01, text, fontsize=6, color="0.4")
    return text


def save(fig, folder, name, title):
    path = os.path.join(folder, name)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI, metadata={"Title": title})
    plt.close(fig)
    print(f"datasheet_plots: {path}")


def wakeup(out, run_name, corner):
    runs = sorted(bench_runs(out, "wakeup", corner), key=lambda run: spice_number(run.param("iload")))
    enable_us = default(figures.wakeup, "t_enable") * 1e6

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": [3, 2]})
    top.axhspan(figures.VREF - 0.02, figures.VREF + 0.02, color="0.88", lw=0)
    for run in runs:
        wave = run.wave()
        time_us = figures.column(wave, "time") * 1e6
        label = milliamps(run.param("iload"))
        top.plot(time_us, figures.column(wave, "vout"), lw=0.8, label=label)
        bottom.step(time_us, figures.codes(wave, float(run.vdd)), where="post", lw=0.8, label=label)
    for axis in (top, bottom):
        axis.axvline(enable_us, color="0.5", lw=0.6, ls=":")
    top.set_ylabel("VOUT (V)")
    top.set_title("Wake-up into 1 nF from EN (band: 0.9 V +/- 20 mV)", fontsize=10)
    top.legend(fontsize=7, title="load", title_fontsize=7)
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    return fig, "wakeup_loads.png", caption(fig, run_name, "wakeup", runs[0])


def step(out, run_name, corner, bench, png, title, t_step, names):
    """Each load step of a bench, VOUT from 1 us ahead of the step, with the figures that the run printed."""
    runs = bench_runs(out, bench, corner)
    fig, axes = plt.subplots(len(runs), 1, figsize=(SIZE[0], SIZE[1] * (1 + 0.6 * (len(runs) - 1))), squeeze=False)
    for axis, run in zip(axes[:, 0], runs):
        wave = run.wave()
        printed = run.printed("post.log", names)
        time = figures.column(wave, "time")
        shown = time >= t_step - 1e-6
        axis.axhspan(figures.VREF - 0.025, figures.VREF + 0.025, color="0.88", lw=0)
        axis.plot(time[shown] * 1e6, figures.column(wave, "vout")[shown], lw=0.8)
        axis.axvline(t_step * 1e6, color="0.5", lw=0.6, ls=":")
        summary = ", ".join(PRINTED[name].format(printed[name]) for name in names)
        axis.set_title(f"{title(run)} (band: 0.9 V +/- 25 mV)\n{summary}", fontsize=9)
        axis.set_ylabel("VOUT (V)")
    axes[-1, 0].set_xlabel("time (us)")
    return fig, png, caption(fig, run_name, bench, runs[0])


def loadstep_title(run):
    return "Load step 0.5 to 1 mA into 2 nF"


def bigstep_title(run):
    return f"Load step {milliamps(run.param('iload_from'))} to {milliamps(run.param('iload_to'))} into 2 nF"


def offset(out, run_name, corner):
    runs = bench_runs(out, "offset", corner)
    values = np.array([run.printed("run.log", ["offset_mv"])["offset_mv"] for run in runs])
    if len(values) < 2:
        raise RunError(f"{out}: one offset sample gives no spread")
    sigma = values.std(ddof=1)

    fig, axis = plt.subplots(figsize=SIZE)
    edges = np.arange(2 * np.floor(values.min() / 2), values.max() + 2, 2.0)
    axis.hist(values, bins=edges, color="C0", edgecolor="white", lw=0.5)
    axis.axvline(0, color="0.5", lw=0.6, ls=":")
    axis.set_title(f"Comparator offset, {len(values)} mismatch samples: "
                   f"mean {values.mean():.2f} mV, sigma {sigma:.2f} mV", fontsize=10)
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel("samples")
    axis.yaxis.get_major_locator().set_params(integer=True)
    return fig, "offset_histogram.png", caption(fig, run_name, "offset", runs[0])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-name", required=True, help="written on every plot")
    parser.add_argument("--wakeup", metavar="OUT", help="--out folder of the wakeup runs")
    parser.add_argument("--loadstep", metavar="OUT", help="--out folder of the loadstep run")
    parser.add_argument("--bigstep", metavar="OUT", help="--out folder of the bigstep run")
    parser.add_argument("--offset", metavar="OUT", help="--out folder of the offset samples")
    parser.add_argument("--corner", default="typ", help="the corner drawn (default: typ)")
    parser.add_argument("--output-dir", default=HERE, help="where the PNG files go (default: doc)")
    args = parser.parse_args(argv[1:])
    if not any((args.wakeup, args.loadstep, args.bigstep, args.offset)):
        parser.error("name at least one run folder")

    # Every plot is drawn before any is written, so a bad run leaves the old files alone.
    drawn = []
    try:
        if args.wakeup:
            drawn.append(wakeup(args.wakeup, args.run_name, args.corner))
        if args.loadstep:
            drawn.append(step(args.loadstep, args.run_name, args.corner, "loadstep", "loadstep.png", loadstep_title,
                              default(figures.loadstep, "t_step"), ["undershoot_mv", "t_settle_us"]))
        if args.bigstep:
            drawn.append(step(args.bigstep, args.run_name, args.corner, "bigstep", "bigstep.png", bigstep_title,
                              default(figures.bigstep, "t_step"),
                              ["undershoot_mv", "overshoot_mv", "t_settle_us"]))
        if args.offset:
            drawn.append(offset(args.offset, args.run_name, args.corner))
    except (RunError, figures.WaveError) as problem:
        print(f"datasheet_plots: {problem}", file=sys.stderr)
        return 1

    for fig, name, title in drawn:
        save(fig, args.output_dir, name, title)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
