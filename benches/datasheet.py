import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import histogram  # noqa: E402

CORNERS = ["tt_27", "ss_27", "ff_27", "sf_27", "fs_27"]
NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")


def numbers(words, path, line):
    for word in words:
        if not NUMBER.match(word):
            raise ValueError(f"{path}:{line}: '{word}' is not a number")
    return [float(word) for word in words]


# Rows of a wrdata file, each of the given number of columns
def read_columns(path, count, least):
    rows = []
    with open(path) as handle:
        for line, text in enumerate(handle, start=1):
            words = text.split()
            if not words:
                continue
            if len(words) != count:
                raise ValueError(f"{path}:{line}: {len(words)} columns, not {count}")
            rows.append(numbers(words, path, line))
    if len(rows) < least:
        raise ValueError(f"{path}: {len(rows)} rows, fewer than {least}")
    return rows


# The 64 codes of the trimdnl bench's output, p0 to p63, one line each
def read_codes(path):
    with open(path) as handle:
        text = handle.read()
    values = []
    for code in range(64):
        found = re.findall(rf"^p{code}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} lines of p{code}, not 1")
        values.append(numbers(found, path, f"p{code}")[0])
    return values


def plot_lines(picture, title, xlabel, ylabel, series, level=None):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for xs, ys, label in series:
        axes.plot(xs, ys, marker="o", markersize=2.5, linewidth=0.9, label=label)
    if level is not None:
        axes.axhline(level, color="black", linewidth=0.8)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    plt.close(figure)


def temperature_curves(run, picture, title):
    series = []
    for corner in CORNERS:
        rows = read_columns(os.path.join(run, "spec", "tc", f"{corner}_vdd_3.0", "tc_points.txt"), 4, 11)
        series.append(([row[1] for row in rows], [row[3] * 1e3 for row in rows], corner.split("_")[0]))
    plot_lines(picture, title, "temperature (C)", "vref at code 32 and 3.0 V (mV)", series)


def trim_transfer(run, picture, title):
    series = []
    for corner in CORNERS:
        values = read_codes(os.path.join(run, "spec", "trimdnl", corner, "codes.out"))
        series.append((list(range(64)), values, corner.split("_")[0]))
    plot_lines(picture, title, "trim code", "vref at 3.3 V and 27 C (mV)", series, level=300.0)


def startup_waves(run, picture, title):
    figure, panels = plt.subplots(1, 2, figsize=(8.0, 3.6))
    for axes, ramp, scale, unit in zip(panels, ["1u", "1m"], [1e6, 1e3], ["us", "ms"]):
        for corner, vdd in [("tt_27", "3.0"), ("tt_27", "3.6"), ("ff_rc_high_m40", "3.0"), ("ss_m40", "3.0")]:
            path = os.path.join(run, "spec", "startup", f"{corner}_ramp_{ramp}_vdd_{vdd}", "startup.txt")
            rows = read_columns(path, 2, 10)
            axes.plot([row[0] * scale for row in rows], [row[1] * 1e3 for row in rows], linewidth=0.9,
                      label=f"{corner}, {vdd} V")
        axes.set_xlabel(f"time ({unit})")
        axes.set_ylabel("vref (mV)")
        axes.set_title(f"{ramp[:-1]} {ramp[-1]}s supply ramp", fontsize=9)
        axes.grid(alpha=0.3)
        if ramp == "1u":
            axes.set_xlim(0, 150)
        axes.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    plt.close(figure)


def monte_carlo(table, picture, title):
    histogram.draw(histogram.read_values(table), picture, title)


# signoff's spec/table.md as an rst list-table, with the worst figure in its unit and the place
def spec_table(run, run_name, path):
    with open(path, "w") as handle:
        handle.write(spec_text(run, run_name))


# The committed table must equal the one from a run, past its first line, which names the run
def check_table(run, committed):
    with open(committed) as handle:
        old = handle.read().split("\n")
    new = spec_text(run, "check").split("\n")
    differences = [f"line {number}: '{a}' against '{b}'" for number, (a, b) in enumerate(zip(old, new), start=1)
                   if number > 1 and a != b]
    if len(old) != len(new):
        differences.append(f"{len(old)} lines against {len(new)}")
    if differences:
        raise ValueError(f"{committed} differs from {run}: " + "; ".join(differences[:5]))


def spec_text(run, run_name):
    source = os.path.join(run, "spec", "table.md")
    with open(source) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    header = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if len(lines) < 3 or [cell.strip() for cell in lines[0].strip("|").split("|")] != header:
        raise ValueError(f"{source}: the first line is not the table's header")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{source}:{number}: {len(cells)} cells, not {len(header)}")
        row = dict(zip(header, cells))
        if row["Row"] == "corners":
            continue
        rows.append(row)
    out = [f".. Written by benches/datasheet.py from spec/table.md of the {run_name}.", "",
           ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Worst",
           "     - Where", "     - Status"]
    for row in rows:
        limit = f"{row['Limit']} {row['Unit']}" if row["Limit"] not in ("", "no limit") else "none, printed only"
        out += [f"   * - {row['Row']}", f"     - {limit}", f"     - {row['Worst']} {row['Unit']}",
                f"     - {row['Where']}", f"     - {row['Status']}"]
    return "\n".join(out) + "\n"


# The run that make mc's report names on its line "Run: ..."
def mc_run(report):
    with open(report) as handle:
        found = [line[5:].strip() for line in handle if line.startswith("Run: ")]
    if len(found) != 1:
        raise ValueError(f"{report}: {len(found)} lines 'Run: ...', not 1")
    return found[0]


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "check":
        check_table(arguments[1], arguments[2])
        print(f"datasheet: {arguments[2]} holds the figures of {arguments[1]}")
        return
    if len(arguments) != 5:
        raise ValueError("usage: datasheet.py SIGNOFF_FOLDER RUN MC_TABLE MC_REPORT OUT_FOLDER, or datasheet.py check SIGNOFF_FOLDER TABLE")
    run, run_name, table, report, out = arguments
    table_run = mc_run(report)
    os.makedirs(out, exist_ok=True)
    temperature_curves(run, os.path.join(out, "tc.png"), f"tc bench, {run_name}")
    trim_transfer(run, os.path.join(out, "trim.png"), f"trimdnl bench, {run_name}")
    startup_waves(run, os.path.join(out, "startup.png"), f"startup bench, {run_name}")
    monte_carlo(table, os.path.join(out, "mc.png"), table_run)
    spec_table(run, run_name, os.path.join(out, "spec_table.rst"))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        sys.exit(1)
