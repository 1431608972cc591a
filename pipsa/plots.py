"""Datasheet plots."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from pipsa import sndr


def spectrum(bits_file, output, osr=32, title="Whole modulator, transistors, tt, -4 dBFS"):
    records = np.load(bits_file)
    powers = np.mean([sndr.power_spectrum(record) for record in records], axis=0)
    bins = np.arange(len(powers)) / (2 * (len(powers) - 1))
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.semilogx(bins[1:], 10 * np.log10(powers[1:] + 1e-20), linewidth=0.8)
    axes.axvline(0.5 / osr, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("power per bin, dB (full-scale sine: -3 dB)")
    axes.set_title(f"{title}, SNDR {sndr.sndr(list(records), osr):.1f} dB", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["spectrum"])
    parser.add_argument("source")
    parser.add_argument("output")
    args = parser.parse_args()
    spectrum(args.source, args.output)


if __name__ == "__main__":
    main()
