# ----------------------------------------------------------------------
# cv_plot: plot of the unit C-V curves
# ----------------------------------------------------------------------
"""sim/cv_plot.py OUTDIR: the plot of finding R1 (make cv), from the CSVs that
sim/cv_reach.tcl wrote in OUTDIR: the unit's small-signal C and its C_eff at a
0 V tap against VCTRL, both flavours at the four corners. Writes
OUTDIR/cv_unit.png."""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path) as fh:
        rows = list(csv.reader(fh))
    head, body = rows[0], [[float(x) for x in r] for r in rows[1:]]
    return {h: [r[i] for r in body] for i, h in enumerate(head)}


def main():
    out = sys.argv[1]
    cg = read(os.path.join(out, "cv_gate0.csv"))
    ce = read(os.path.join(out, "ceff_tap0.csv"))
    reach = {}
    with open(os.path.join(out, "reach.csv")) as fh:
        for r in csv.DictReader(fh):
            reach[r["flavour"] + "_" + r["corner"]] = float(r["reach_v"])
    colours = {"tt": "k", "ss_1v62_100": "tab:red", "ss_1v62_m20": "tab:blue",
               "ff_1v98_m20": "tab:green", "ff_1v62_100": "tab:orange"}
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for ax, data, title in ((axes[0], cg, "small-signal C, gate at 0 V"),
                            (axes[1], ce, "C_eff, tap 0 V, swing 0.25 V")):
        for key in data:
            if key == "vctrl_v":
                continue
            if key.startswith("01v8_lvt_"):
                flavour, corner = "lvt", key[len("01v8_lvt_"):]
            else:
                flavour, corner = "01v8", key[len("01v8_"):]
            style = "-" if flavour == "lvt" else "--"
            label = f"{'pfet_01v8_lvt' if flavour == 'lvt' else 'pfet_01v8'} {corner}"
            if ax is axes[1]:
                label += f" (10% at {reach[key]:.2f} V)"
            ax.plot(data["vctrl_v"], data[key], style, color=colours[corner],
                    lw=1.2, label=label)
        ax.axvline(0.3, color="0.6", lw=0.8, ls=":")
        ax.set_xlabel("VCTRL (V)")
        ax.set_title(title, fontsize=9)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("unit gate capacitance (fF), W/L 10/0.35 um")
    axes[1].legend(fontsize=6, loc="upper left")
    fig.suptitle("Varactor unit C-V (make cv): well on VDD, source/drain on VCTRL",
                 fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "cv_unit.png"), dpi=80)


if __name__ == "__main__":
    main()
