#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("time", "vod", "voc", "phi2")
LEVELS = (-0.6, -0.2, 0.2, 0.6)
SAR_INSTANTS = (445.5e-9, 945.5e-9, 1445.5e-9, 1945.5e-9)


def read_wave(path):
    # wrdata writes the time column again before every vector
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{path}: cannot read ({error})")
    if data.shape[1] != 2 * len(COLUMNS) - 2 or data.shape[0] < 100:
        raise SystemExit(f"{path}: expected {2 * len(COLUMNS) - 2} columns and 100 rows or more")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def draw(wave, output):
    time, vod, voc, phi2 = wave
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True, dpi=100)

    top.plot(time * 1e6, vod, lw=1.0, label="VOUTP - VOUTN")
    top.plot(time * 1e6, phi2 * 0.5, lw=0.6, color="0.6", label="PHI2 (scaled)")
    top.plot([t * 1e6 for t in SAR_INSTANTS], [2 * level for level in LEVELS], "o", ms=4,
             mfc="none", color="C3", label="2 VID at the SAR instant")
    top.set_ylabel("differential output (V)")
    top.legend(loc="upper left", fontsize=7)
    top.grid(lw=0.3)

    bottom.plot(time * 1e6, voc * 1e3, lw=1.0, color="C2")
    bottom.set_ylabel("VOC - VCMO (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(lw=0.3)

    figure.suptitle("Stage transient at tt, extracted OTA and CMFB, 3.3 V, 27 C", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    draw(read_wave(arguments.wave), arguments.output)


if __name__ == "__main__":
    main(sys.argv[1:])
