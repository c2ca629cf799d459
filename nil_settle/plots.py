import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import kit
from .tables import Table, TableError

LENGTHS = (0.5, 2.0, 8.0)
VDS = 1.6
VSB = 0.0
STYLES = dict(zip(LENGTHS, ("-", "--", ":")))
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}

# Fixed metadata keeps the PNG files byte for byte the same from run to run.
METADATA = {"Software": "nil_settle.plots", "Description": "made by make plots from build/tables"}


def curves(table, length):
    figures = table.sweep(length, VDS, VSB)
    gm_id = figures["gm_id_per_v"]
    id_w = figures["id_w_ua_per_um"]
    ft = figures["ft_hz"]

    # Deep weak inversion adds nothing but numerical noise, so the curves
    # start at 1 nA per um.
    kept = id_w >= 1e-3
    return gm_id[kept], id_w[kept], ft[kept]


def plot_device(root, device, corner_names, output, lengths=LENGTHS):
    figure, (current_axis, transit_axis) = plt.subplots(1, 2, figsize=(10, 4.2), sharey=True)
    for corner in corner_names:
        table = Table.load(root, device, corner)
        for length in lengths:
            gm_id, id_w, ft = curves(table, length)
            style = dict(color=COLOURS.get(corner, "black"), linestyle=STYLES[length], linewidth=1.2)
            label = f"{corner}, L = {length:g} um"
            current_axis.semilogx(id_w, gm_id, label=label, **style)
            transit_axis.semilogx(ft, gm_id, **style)

    current_axis.set_xlabel("ID/W (uA/um)")
    current_axis.set_ylabel("gm/ID (1/V)")
    transit_axis.set_xlabel("fT (Hz)")
    for axis in (current_axis, transit_axis):
        axis.grid(True, which="both", linewidth=0.3)
    current_axis.legend(fontsize=7, ncol=1)
    figure.suptitle(f"{device}, W = 10 um, VDS = {VDS:g} V, VSB = {VSB:g} V")
    figure.tight_layout()
    figure.savefig(output, dpi=110, metadata=METADATA)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nil_settle.plots")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--output", default="doc")
    arguments = parser.parse_args(argv)

    try:
        corner_names = [corner.name for corner in kit.corners()]
        for device in kit.DEVICES:
            plot_device(arguments.tables, device, corner_names, Path(arguments.output) / f"gmid_{device}.png")
    except (TableError, kit.KitError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
