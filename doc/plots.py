"""Datasheet plots from bench output: python doc/plots.py KIND INPUT... OUT.png TITLE

    calib  WAVE.txt                     what the calib bench writes with wrdata (v(out), code, RSTSW)
    noise  TT.txt SS_COLD.txt FF_HOT.txt what noise_spectrum writes at each corner (frequency, in_pa)
    code   SWEEP.txt                    what code_sweep writes (time, i_ma), one code every 20 us
    margin SIM.log                      what signoff sim prints for the loop bench

The PNG files in doc/ were made by this script and say so in their titles' source line.
"""
import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
CODE_PERIOD = 20e-6


def read_columns(path, count):
    rows = [list(map(float, line.split())) for line in open(path) if line.strip()]
    if not rows or any(len(row) != count for row in rows):
        sys.exit(f"{path}: expected {count} columns of wrdata output")
    return rows


def titled(axes, title):
    axes.set_title("\n".join(textwrap.wrap(title, 80)), fontsize=8)


def finish(axes, xlabel, ylabel, title):
    if xlabel:
        axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=7)
    titled(axes, title)


def plot_calib(inputs, title):
    rows = read_columns(inputs[0], 6)
    time = [row[0] * 1e6 for row in rows]
    high = max(row[5] for row in rows)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(time, [row[1] for row in rows], linewidth=0.8)
    top.axhline(1.0, color="grey", linewidth=0.5, linestyle="--")
    top.set_ylabel("VR (V)")
    titled(top, title)
    bottom.plot(time, [row[3] / high for row in rows], linewidth=0.8, label="code")
    bottom.plot(time, [255 * row[5] / high for row in rows], linewidth=0.8, label="switch closed (scaled)")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="upper right")
    return figure


def plot_noise(inputs, title):
    if len(inputs) != len(CORNERS):
        sys.exit("noise: one spectrum for each of tt, ss_cold and ff_hot")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, path in zip(CORNERS, inputs):
        rows = read_columns(path, 2)
        axes.loglog([row[0] for row in rows], [row[1] for row in rows], linewidth=0.8, label=corner)
    axes.axvline(10e3, color="grey", linewidth=0.5, linestyle="--")
    axes.axhline(4.5, color="red", linewidth=0.5, linestyle="--", label="limit at 10 kHz")
    finish(axes, "frequency (Hz)", "current noise (pA/rtHz)", title)
    return figure


def plot_code(inputs, title):
    rows = read_columns(inputs[0], 2)
    codes, currents = [], []
    index = 0
    for code in range(256):
        # last point of each code's period
        end = (code + 1) * CODE_PERIOD
        while index + 1 < len(rows) and rows[index + 1][0] <= end:
            index += 1
        if rows[index][0] < end - CODE_PERIOD / 2:
            sys.exit(f"{inputs[0]}: no point near the end of code {code}")
        codes.append(code)
        currents.append(rows[index][1])

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(codes, currents, linewidth=0.8, label="1 kOhm sensor")
    axes.plot(codes, [10 * (102 + code) * 75e-6 / 255 * 1e3 for code in codes], linewidth=0.5,
              linestyle="--", color="grey", label="nominal law")
    finish(axes, "code", "bias current (mA)", title)
    return figure


def plot_margin(inputs, title):
    pattern = re.compile(r"^loop (\S+) rsens=([0-9.]+):.*\bpm_deg=([-0-9.e+]+)")
    margins = {}
    for line in open(inputs[0]):
        match = pattern.match(line)
        if match:
            margins[(match.group(1), float(match.group(2)))] = float(match.group(3))
    sensors = sorted({sensor for _, sensor in margins})
    if not sensors or any((corner, sensor) not in margins for corner in CORNERS for sensor in sensors):
        sys.exit(f"{inputs[0]}: no phase margin for every corner and sensor")

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    width = 0.8 / len(sensors)
    for number, sensor in enumerate(sensors):
        places = [index + number * width for index in range(len(CORNERS))]
        axes.bar(places, [margins[(corner, sensor)] for corner in CORNERS], width,
                 label=f"{sensor / 1000:g} kOhm")
    axes.axhline(50, color="red", linewidth=0.5, linestyle="--", label="limit")
    axes.set_xticks([index + width * (len(sensors) - 1) / 2 for index in range(len(CORNERS))], CORNERS)
    finish(axes, None, "phase margin (deg)", title)
    return figure


KINDS = {"calib": plot_calib, "noise": plot_noise, "code": plot_code, "margin": plot_margin}


def main():
    if len(sys.argv) < 5 or sys.argv[1] not in KINDS:
        sys.exit(__doc__)
    kind, inputs, output, title = sys.argv[1], sys.argv[2:-2], sys.argv[-2], sys.argv[-1]
    figure = KINDS[kind](inputs, title)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
