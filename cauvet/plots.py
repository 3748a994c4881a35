from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

matplotlib.use("Agg")

DPI = 100


def _save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return path


def tuning_curves(path, sweeps, coarse=None, title="DCO tuning"):
    """Period against fine code for every swept band, with straight code 0 to 63 lines for the rest of a coarse table."""
    figure, axes = plt.subplots(figsize=(7, 4.5))
    codes = np.arange(64)

    if coarse is not None:
        table = np.asarray(coarse, dtype=float)
        for band, (first, last) in enumerate(table):
            if band not in sweeps:
                axes.plot([0, 63], [first * 1e9, last * 1e9], color="0.6", linestyle="--", linewidth=0.8)

    for band in sorted(sweeps):
        periods = np.asarray(sweeps[band], dtype=float) * 1e9
        axes.plot(codes, periods, linewidth=1.2, label=f"band {band}")

    axes.set_xlabel("fine code")
    axes.set_ylabel("period (ns)")
    axes.set_xlim(0, 63)
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    if sweeps:
        axes.legend(fontsize=7, ncol=2)
    return _save(figure, path)


def lock_transient(path, time, phase_error, code_time, code, model=None, title="Lock transient"):
    """Phase error per reference cycle and fine code against time, with a model Transient overlaid if given."""
    figure, (phase_axes, code_axes) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)

    phase_axes.plot(np.asarray(time) * 1e6, np.asarray(phase_error) * 1e12, marker=".", markersize=3,
                    linewidth=0.8, label="run")
    code_axes.step(np.asarray(code_time) * 1e6, code, where="post", linewidth=0.6, label="run")
    if model is not None:
        phase_axes.plot(model.time * 1e6, model.x * 1e12, linestyle="--", linewidth=0.8, label="model")
        code_axes.step(model.code_time * 1e6, model.code, where="post", linestyle="--", linewidth=0.6,
                       label="model")
        phase_axes.legend(fontsize=7)

    phase_axes.set_ylabel("phase error (ps)")
    phase_axes.set_title(title)
    phase_axes.axhline(0, color="0.5", linewidth=0.5)
    code_axes.set_ylabel("fine code")
    code_axes.set_xlabel("time (us)")
    for axes in (phase_axes, code_axes):
        axes.grid(True, linewidth=0.3)
    return _save(figure, path)


def phase_noise(path, curves, band=(10e3, 50e6), title="Phase noise by source"):
    """Single-sideband phase noise (dBc/Hz) against offset for each labelled (offsets Hz, level) curve."""
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for label, (offsets, level) in curves.items():
        offsets = np.asarray(offsets, dtype=float)
        level = np.asarray(level, dtype=float)
        keep = offsets > 0
        axes.semilogx(offsets[keep], level[keep], linewidth=1.0, label=label)
    for edge in band:
        axes.axvline(edge, color="0.5", linewidth=0.6, linestyle=":")
    axes.set_xlim(5e3, 2e8)
    axes.set_ylim(-170, -40)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    return _save(figure, path)
