from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import acm  # noqa: E402


def draw(report, folder):
    """One figure a device: gm/ID against inversion level in saturation, a panel a corner, a line a length,
    each with the ACM curve of its own extracted n dotted."""
    folder = Path(folder)
    written = []
    levels = np.logspace(-2, 2, 60)
    for name, device in report["devices"].items():
        corners = device["corners"]
        figure, axes = plt.subplots(1, len(corners), figsize=(2.6 * len(corners) + 0.6, 2.8), sharey=True,
                                    squeeze=False)
        for axis, (corner_name, corner) in zip(axes[0], corners.items()):
            thermal = acm.thermal_voltage(corner["temp_c"])
            for entry in corner["lengths"]:
                rows = np.array(entry["saturation"])
                if len(rows):
                    line, = axis.semilogx(rows[:, 0], rows[:, 2], marker="o", markersize=2.5, linewidth=1,
                                          label=f"L {entry['l_um']:g} um")
                    axis.semilogx(levels, acm.gm_over_id_acm(levels, entry["n"], thermal), linestyle=":",
                                  linewidth=0.8, color=line.get_color())
            axis.set_title(f"{corner_name}, {corner['temp_c']:g} C", fontsize=8)
            axis.set_xlabel("inversion level i_f", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.grid(True, which="major", linewidth=0.3)
        axes[0][0].set_ylabel("gm/ID (1/V)", fontsize=8)
        axes[0][-1].legend(fontsize=6, loc="upper right")
        figure.suptitle(f"{report['kit']} {name}: simulated (dots) and ACM with extracted n (dotted), "
                        f"VDS = {corner['vds_sat_v']:g} V", fontsize=8)
        figure.tight_layout()
        path = folder / f"{name}.png"
        figure.savefig(path, dpi=60, metadata={"Software": f"{report['generated_by']}, run {report['run']}"})
        plt.close(figure)
        written.append(path)
    return written
