"""GLOV datasheet plots from the records of sign-off or design runs."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from glovtrim.boxtc import box_tc_ppm  # noqa: E402

LIMITS = ROOT / "signoff" / "glov.limits.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
MAX_BYTES = 300_000
FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_temp_(?P<temp>-?[0-9.]+))?(?:_sample_(?P<sample>[0-9]+))?$")
WHERE = re.compile(r"^(?P<corner>\S+)(?: temp=(?P<temp>-?[0-9.]+))?(?: sample (?P<sample>[0-9]+))?$")


class MissingRecord(Exception):
    pass


# Run folders
class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        if not self.folder.is_dir():
            raise SystemExit(f"plots: run folder {self.folder} not found (make it with signoff run or signoff sim)")
        if not self.spec.is_dir():
            raise SystemExit(f"plots: {self.folder} holds no spec folder, so it is not a signoff run folder")
        self._values = None

    def __str__(self):
        return str(self.folder)

    def record(self, bench, case, name):
        path = self.spec / bench / case / name
        if not path.is_file():
            raise MissingRecord(f"missing {path}")
        return path

    def cases(self, bench):
        folder = self.spec / bench
        if not folder.is_dir():
            raise MissingRecord(f"missing {folder} (the {bench} bench has not run here)")
        found = {}
        for entry in sorted(folder.iterdir()):
            match = FOLDER.match(entry.name)
            if entry.is_dir() and match:
                found[case_key(match)] = entry.name
        return found

    def values(self, row):
        if self._values is None:
            path = self.spec / "values.csv"
            if not path.is_file():
                raise MissingRecord(f"missing {path}")
            with path.open(newline="") as handle:
                self._values = list(csv.DictReader(handle))
        rows = [entry for entry in self._values if entry["row"] == row and entry["value"] not in ("", None)]
        if not rows:
            raise MissingRecord(f"{self.spec / 'values.csv'} has no value of row {row}")
        return rows


def case_key(match):
    temp = match.group("temp")
    sample = match.group("sample")
    return (match.group("corner"), None if temp is None else float(temp), None if sample is None else int(sample))


def where_key(where):
    match = WHERE.match(where.strip())
    if not match:
        raise MissingRecord(f"cannot read the place '{where}' of a values.csv row")
    return case_key(match)


# Record files
def read_table(path):
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise MissingRecord(f"{path} holds no data rows")
    rows = list(csv.DictReader(lines))
    columns = {name: [] for name in rows[0]}
    for row in rows:
        for name in columns:
            try:
                columns[name].append(float(row[name]))
            except (TypeError, ValueError):
                raise MissingRecord(f"{path}: '{row[name]}' in column {name} is not a number") from None
    return columns


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or len(lines[0]) != len(names) + 1:
        raise MissingRecord(f"{path} does not hold a scale and the vectors {', '.join(names)}")
    header = lines[0][1:]
    if [name.lower() for name in header] != [name.lower() for name in names]:
        raise MissingRecord(f"{path} holds {', '.join(header)}, not {', '.join(names)}")
    try:
        data = [[float(field) for field in line] for line in lines[1:]]
    except ValueError:
        raise MissingRecord(f"{path} has a line that is not numbers") from None
    return [list(column) for column in zip(*data)]


def limits():
    with LIMITS.open("rb") as handle:
        return tomllib.load(handle)


def limit(row, key):
    for spec in limits()["spec"]:
        if spec["name"] == row:
            return spec[key]
    raise MissingRecord(f"{LIMITS} has no row {row}")


def corner_label(corner, temp=None):
    for entry in limits()["corner"]:
        if entry["name"] == corner:
            return f"{corner} ({entry['vdd']:g} V, {entry['temp'] if temp is None else temp:g} C)"
    return corner if temp is None else f"{corner} ({temp:g} C)"


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        path.unlink()
        raise SystemExit(f"plots: {path} came out at {size} bytes, above {MAX_BYTES}, and was removed")


# Plots
def vref_trim(run, path):
    figure, panels = plt.subplots(1, 2, figsize=(7.2, 3.6), sharey=True)
    for corner in CORNERS:
        table = read_table(run.record("trim", corner, "trimmed.csv"))
        temp = table["temp_c"]
        for axes, column in zip(panels, ("vref_default", "vref_trimmed")):
            tc = box_tc_ppm(temp, table[column])
            axes.plot(temp, table[column], color=COLOURS[corner], label=f"{corner}, {tc:.1f} ppm/C")
    for axes, title in zip(panels, ("Default codes", "Trimmed codes")):
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("Temperature (C)")
        axes.set_xlim(-40, 125)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    panels[0].set_ylabel("VREF (V)")
    save(figure, path)
    return "trim at " + ", ".join(CORNERS)


def model_tc_mc(run, path):
    cases = run.cases("model")
    samples = sorted((key[2], name) for key, name in cases.items() if key[0] == "tt" and key[2] is not None)
    if not samples:
        raise MissingRecord(f"missing {run.spec / 'model'}/tt_sample_* (the model bench has run no samples here)")
    tc_by_sample = {where_key(entry["where"])[2]: float(entry["value"]) for entry in run.values("tc_trim_mc_model")}

    figure, (curves, spread) = plt.subplots(1, 2, figsize=(7.2, 3.6), gridspec_kw={"width_ratios": [2.3, 1]})
    for sample, name in samples:
        table = read_table(run.record("model", name, "model_curves.csv"))
        curves.plot(table["temp_c"], table["vref_model_trimmed"], color="tab:blue", linewidth=0.8, alpha=0.7)
    missing = sorted(set(sample for sample, _ in samples) - set(tc_by_sample))
    if missing:
        raise MissingRecord(f"{run.spec / 'values.csv'} has no tc_trim_mc_model value of sample {missing[0]}")
    curves.set_xlabel("Temperature (C)")
    curves.set_ylabel("VREF, model, trimmed (V)")
    curves.set_title(f"{len(samples)} mismatch samples at tt", fontsize=9)
    curves.set_xlim(-40, 125)
    curves.grid(True, alpha=0.3)

    spread.hist([tc_by_sample[sample] for sample, _ in samples], bins=10, color="tab:blue", alpha=0.8)
    aim = limit("tc_trim_mc_model", "max")
    spread.axvline(aim, color="black", linestyle=":", label=f"stretch row, {aim:g} ppm/C")
    spread.set_xlabel("Trimmed TC (ppm/C)")
    spread.set_ylabel("Samples")
    spread.legend(fontsize=7)
    save(figure, path)
    return f"model at {len(samples)} tt samples"


def psrr(run, path):
    figure, axes = frequency_axes(run, "psrr", "psrr_default.dat", "vdb(vref)", lambda gain: -gain, axes_kind="semilogx")
    floor = limit("psrr_10k", "min")
    axes.plot([10e3], [floor], "k^", label=f"limit, {floor:g} dB at 10 kHz")
    axes.set_xlim(100, 1e6)
    axes.set_ylabel("PSRR (dB)")
    axes.legend(fontsize=7)
    save(figure, path)
    return "psrr at " + ", ".join(CORNERS) + ", default codes"


def frequency_axes(run, bench, record, vector, scale, axes_kind):
    """One curve a corner over frequency, default codes."""
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        frequency, values = read_wrdata(run.record(bench, corner, record), [vector])
        getattr(axes, axes_kind)(frequency, [scale(value) for value in values], color=COLOURS[corner],
                                 label=corner_label(corner))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_title("Default codes", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def startup(run, path):
    settle = run.values("startup")
    slowest = max(settle, key=lambda entry: float(entry["value"]))
    key = where_key(slowest["where"])
    cases = run.cases("startup")
    if key not in cases:
        raise MissingRecord(f"missing the startup folder of {slowest['where']} under {run.spec / 'startup'}")
    time, vref, vdd = read_wrdata(run.record("startup", cases[key], "startup.dat"), ["v(vref)", "v(vdd)"])
    time_us = [t * 1e6 for t in time]
    t_settle = float(slowest["value"])

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.plot(time_us, vdd, color="grey", label="VDD")
    axes.plot(time_us, vref, color="tab:blue", label="VREF")
    axes.axvline(t_settle, color="black", linestyle=":", label=f"within 1 % at {t_settle:.1f} us")
    axes.set_xlim(0, min(time_us[-1], max(200.0, 1.5 * t_settle)))
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"Slowest case, {corner_label(key[0], key[1])}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, path)
    return f"startup at {slowest['where']}"


def noise(run, path):
    figure, axes = frequency_axes(run, "noise", "noise_density.dat", "onoise_spectrum", lambda value: value * 1e6,
                                  axes_kind="loglog")
    axes.set_xlim(10, 1e6)
    axes.set_ylabel("Output noise (uV/rtHz)")
    axes.legend(fontsize=7)
    save(figure, path)
    return "noise at " + ", ".join(CORNERS) + ", default codes"


PLOTS = {"vref_trim": vref_trim, "model_tc_mc": model_tc_mc, "psrr": psrr, "startup": startup, "noise": noise}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=["build/signoff/glov"],
                        help="run folders, the first that holds a plot's records is used for it")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="make these plots alone")
    options = parser.parse_args()
    runs = [Run(folder) for folder in options.runs]
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    # Each plot comes whole from one run
    failed = []
    for name in options.only or PLOTS:
        path = out / f"{name}.png"
        reasons = []
        for run in runs:
            try:
                source = PLOTS[name](run, path)
            except MissingRecord as error:
                plt.close("all")
                reasons.append(str(error))
                continue
            print(f"{path}: {source}, from {run}")
            break
        else:
            failed.append(name)
            for reason in reasons:
                print(f"{path} not made: {reason}", file=sys.stderr)
    if failed:
        raise SystemExit(f"plots: {len(failed)} plot(s) not made: {', '.join(failed)}")


if __name__ == "__main__":
    main()
