import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise, technique  # noqa: E402


def main():
    started = time.process_time()
    loop, jitter, oscillator = technique.check_loop()
    bands = technique.simulated_bands(loop, jitter, oscillator)
    for band in bands:
        print(f"# {band.centre / 1e6:9.2f} MHz: simulated {10 * np.log10(band.simulated):7.2f}, "
              f"formula {10 * np.log10(band.formula):7.2f} dBc/Hz", file=sys.stderr)
    worst = technique.worst_band(bands)

    figures = {
        "period_jitter_fs": jitter * 1e15,
        "noise_bw_ratio": technique.noise_bandwidth(loop, oscillator),
        "tracking_bw_ratio": noise.tracking_bandwidth(loop),
        "far_excess_db": technique.far_excess(loop, oscillator),
        "formula_sim_db": abs(worst.difference_db),
        "formula_sim_worst_mhz": worst.centre / 1e6,
        "cpu_s": time.process_time() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except noise.ModelError as failure:
        print(f"technique bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
