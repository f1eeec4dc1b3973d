import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

WIDTH_MV = 1.0


def read_values(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["sample", "untrimmed_mv"]:
        raise ValueError(f"{path}: the first line is not sample,untrimmed_mv")
    values = []
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise ValueError(f"{path}: line {line} has {len(row)} fields, not 2")
        sample, value = row
        if sample != str(line - 1):
            raise ValueError(f"{path}: line {line} is sample '{sample}', not {line - 1}")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{path}: sample {sample}: '{value}' is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{path}: sample {sample}: '{value}' is not a number")
        values.append(number)
    if len(values) < 2:
        raise ValueError(f"{path}: {len(values)} samples, fewer than 2")
    return values


# Bins of WIDTH_MV on whole millivolts, each holding its lower edge and not its upper one
def histogram(values):
    low = math.floor(min(values) / WIDTH_MV) * WIDTH_MV
    count = math.floor((max(values) - low) / WIDTH_MV) + 1
    counts = [0] * count
    for value in values:
        counts[math.floor((value - low) / WIDTH_MV)] += 1
    return low, counts


def draw(values, picture, title):
    low, counts = histogram(values)
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    edges = [low + index * WIDTH_MV for index in range(len(counts))]
    axes.bar(edges, counts, width=WIDTH_MV, align="edge", color="#4a72a8", edgecolor="white")
    axes.axvline(mean, color="black", linewidth=1)
    axes.set_xlabel("untrimmed vref at code 32, 3.3 V and 27 C (mV)")
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=9)
    axes.text(0.02, 0.95, f"{len(values)} samples\nmean {mean:.2f} mV\nsigma {sigma:.2f} mV",
              transform=axes.transAxes, va="top", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    plt.close(figure)
    return low, counts


def main(arguments):
    if len(arguments) != 3:
        raise ValueError("usage: histogram.py UNTRIMMED_CSV PNG TITLE")
    table, picture, title = arguments
    low, counts = draw(read_values(table), picture, title)
    for index, count in enumerate(counts):
        edge = low + index * WIDTH_MV
        print(f"{edge:.1f} to {edge + WIDTH_MV:.1f} mV: {count}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as problem:
        print(f"histogram: {problem}", file=sys.stderr)
        sys.exit(1)
