"""gm/ID plots"""

import numpy as np

from wingspan import ROOT, kits
from wingspan.gmid.table import load, short_name


def plot(kit_name, corner, device, lengths=None, vds=None, vsb=0.0, out=None):
    """Draw gm/ID against ID/W and gm/gds against gm/ID at several L; returns the file written."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    kit = kits.kit(kit_name)
    table = load(kit.name, corner, device)
    vds = kit.vdd / 2 if vds is None else vds
    grid = table.grids["L"]
    lengths = lengths or [grid[0]] + [length for length in (0.5, 1.0, 2.0, 4.0, 8.0) if grid[0] < length <= grid[-1]]
    vgs = table.grids["VGS"]
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(11, 4.2))
    for length in lengths:
        at = dict(L=np.full(len(vgs), length), VDS=vds, VSB=vsb, VGS=vgs)
        gm_id = table.lookup("GM_ID", **at)
        # Drop the off region, where leakage sets the figures
        keep = vgs >= vgs[np.argmax(np.where(gm_id * table.thermal_voltage() < 1, gm_id, 0))]
        left.semilogx(table.lookup("ID_W", **at)[keep], gm_id[keep], label=f"L = {length:g} um")
        right.semilogy(gm_id[keep], table.lookup("GM_GDS", **at)[keep], label=f"L = {length:g} um")
    title = f"{table.header['device']}, {kit.name} {table.header['corner']}, VDS = {vds:g} V, VSB = {vsb:g} V"
    left.set(xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)", title=title)
    right.set(xlabel="gm/ID (1/V)", ylabel="gm/gds", title=f"W = {table.width:g} um")
    for axis in (left, right):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    path = (out or ROOT / "build/plots") / f"gmid_{kit.name}_{table.header['corner']}_{short_name(table.header['device'])}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path
