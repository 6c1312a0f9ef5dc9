"""The datasheet's plots, from the files of the last sign-off run of signoff/waitwin.toml."""

import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from waitwin import model  # noqa: E402

SPEC = ROOT / "build" / "signoff" / "waitwin" / "spec"
DOC = ROOT / "doc"
SIZE = (6.4, 3.6)


def model_spectrum(run):
    table = np.loadtxt(run / "model_record.txt", dtype=int)
    if table.ndim != 2 or table.shape != (model.RECORD, 3):
        raise SystemExit(f"{run / 'model_record.txt'} holds {table.shape}, not {model.RECORD} rows of 3")
    figure, axis = plt.subplots(figsize=SIZE)
    for column, label, colour in ((2, "before trim", "tab:red"), (1, "after trim", "tab:blue")):
        codes = table[:, column].astype(float)
        found = model.spectrum(codes, model.TEST_CYCLES)
        power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        power[1:-1] *= 2
        frequency = np.arange(power.size) / model.RECORD * 2 * model.CHANNEL_RATE / 1e6
        axis.plot(frequency[1:], 10 * np.log10(power[1:] / power[model.TEST_CYCLES] + 1e-30), lw=0.6, color=colour,
                  label=f"{label}: SNDR {found.sndr_db:.1f} dB, interleave spur {found.spur_dbc:.1f} dBc")
    axis.set(xlabel="frequency (MHz)", ylabel="power (dBc)", ylim=(-130, 5), xlim=(0, 10))
    axis.set_title(f"model, {run.name}: 9.9 MHz at -1 dBFS, 8192 samples", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "model_spectrum.png", dpi=110)


def agreement(runs):
    figure, axis = plt.subplots(figsize=SIZE)
    for run, marker in zip(runs, "os^"):
        rows = [line.split() for line in (run / "codes.txt").read_text().splitlines() if not line.startswith("#")]
        if not rows:
            raise SystemExit(f"{run / 'codes.txt'} holds no codes")
        for channel, colour in (("A", "tab:blue"), ("B", "tab:orange")):
            compared = [(int(row[3]), int(row[2]) - int(row[3])) for row in rows if row[1] == channel and row[4] == "1"]
            axis.plot(*zip(*compared), marker, color=colour, ms=4, fillstyle="none",
                      label=f"{run.name}, channel {channel}")
    axis.axhline(2, color="grey", lw=0.8, ls="--")
    axis.axhline(-2, color="grey", lw=0.8, ls="--")
    axis.set(xlabel="model code", ylabel="transistor code - model code (LSB)", ylim=(-2.5, 2.5), xlim=(0, 1023))
    axis.set_title("agreement bench: 1.7647 MHz sine, transistors with the extracted array against the model",
                   fontsize=9)
    axis.legend(fontsize=7, ncol=3, loc="lower center")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "model_agreement.png", dpi=110)


def main():
    runs = sorted((SPEC / "model").glob("*"))
    if not runs:
        raise SystemExit(f"no model runs in {SPEC / 'model'}: run signoff first")
    # the run of the lowest trimmed SNDR
    def sndr(run):
        codes = np.loadtxt(run / "model_record.txt", dtype=int)[:, 1].astype(float)
        return model.spectrum(codes, model.TEST_CYCLES).sndr_db
    model_spectrum(min(runs, key=sndr))
    agreement([SPEC / "agreement" / corner for corner in ("tt", "ss", "ff")])
    subprocess.run(["make", "-C", str(ROOT), "layout-image"], check=True)


if __name__ == "__main__":
    main()
