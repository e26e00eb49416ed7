"""Datasheet plots from bench waveforms: python doc/plots.py WAVE.txt OUT.png TITLE

WAVE.txt is what the calib bench writes with wrdata (time and value pairs for v(out), the code and RSTSW).
The PNG files in doc/ were made by this script and say so in their titles' source line.
"""
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_wave(path):
    rows = [list(map(float, line.split())) for line in open(path) if line.strip()]
    if not rows or any(len(row) != 6 for row in rows):
        sys.exit(f"{path}: expected six columns of wrdata output")
    time = [row[0] * 1e6 for row in rows]
    return time, [row[1] for row in rows], [row[3] for row in rows], [row[5] for row in rows]


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    wave, output, title = sys.argv[1:]
    time, drop, code, switch = read_wave(wave)
    high = max(switch)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(time, drop, linewidth=0.8)
    top.axhline(1.0, color="grey", linewidth=0.5, linestyle="--")
    top.set_ylabel("VR (V)")
    top.set_title("\n".join(textwrap.wrap(title, 80)), fontsize=8)
    bottom.plot(time, [word / high for word in code], linewidth=0.8, label="code")
    bottom.plot(time, [255 * level / high for level in switch], linewidth=0.8, label="switch closed (scaled)")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
