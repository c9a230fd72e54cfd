"""Phase noise by source, drawn from the figures that the model bench prints.

    python3 model/plot_noise.py MODEL_BENCH_OUTPUT PNG
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise, oscillator  # noqa: E402

FREF = 156.25e6
N = 32
NEEDED = ("beta_worst", "period_jitter_fs", "flicker_c0sq", "reference_jitter_fs", "path_jitter_fs")


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match[1]] = float(match[2])
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise noise.ModelError(f"{path} lacks {', '.join(missing)}")
    return figures


def curves(figures, offsets):
    f_osc = N * FREF
    loop = noise.Loop(FREF, N, figures["beta_worst"])
    jitter = figures["period_jitter_fs"] * 1e-15
    external = figures["reference_jitter_fs"] * 1e-15
    path = figures["path_jitter_fs"] * 1e-15

    def free(f):
        return oscillator.free_running(f, f_osc, jitter, figures["flicker_c0sq"])

    terms = noise.locked_noise(offsets, loop, free,
                               lambda f: noise.reference_noise(f, FREF, np.hypot(external, path)))
    share = external ** 2 / (external ** 2 + path ** 2)
    return {
        "reference at -145 dBc/Hz": terms.reference * share,
        "squarer, pulse generator and window former": terms.reference * (1 - share),
        "oscillator, filtered": terms.oscillator,
        "oscillator, folded": terms.folded,
        "oscillator, free-running": free(offsets),
        "total": terms.total,
    }


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    try:
        import matplotlib
    except ImportError:
        raise SystemExit("matplotlib is not installed, so no plot was made")
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figures = read_figures(sys.argv[1])
    offsets = np.geomspace(1e4, 1e8, 400)
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for label, density in curves(figures, offsets).items():
        style = "--" if "free-running" in label else "-"
        axes.semilogx(offsets, 10 * np.log10(density), style, label=label)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"locked at beta {figures['beta_worst']:.3f}, model")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=120)


if __name__ == "__main__":
    main()
