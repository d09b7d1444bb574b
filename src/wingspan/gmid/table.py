"""gm/ID table and lookup"""

import json
import math
import re
import zipfile

import numpy as np

from wingspan import ROOT, kits

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "csg", "csd", "css", "vth", "vdsat")
AXES = ("L", "VSB", "VDS", "VGS")
GRID_KEYS = {"L": "l_um", "VSB": "vsb", "VDS": "vds", "VGS": "vgs"}
GM_FLOOR = 0.01
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
# Grid points of the cubic in log L, all inside one model bin
LENGTH_NODES = 4
# Rows up to which the Lagrange weights are built in one array
SMALL_BATCH = 64
# Allow a query this far outside a grid's ends, in its own unit, for rounding alone
TOLERANCE = 1e-9


class TableError(ValueError):
    pass


class LookupRangeError(TableError):
    pass


def short_name(device_name):
    return device_name.removeprefix("sky130_fd_pr__")


def table_path(kit_name, corner, device, root=None):
    """Where the table of a device lies; device is the kit's key or the model's name."""
    kit = kits.kit(kit_name)
    if device in kit.devices:
        name = kit.device(device).name
    else:
        names = {entry.name: entry for entry in kit.devices.values()}
        if device not in names:
            raise kits.KitError(f"kit {kit.name} has no device {device!r}; it has "
                                f"{', '.join(sorted(kit.devices))} ({', '.join(sorted(names))})")
        name = device
    folder = root or ROOT / "build/tables"
    return folder / kit.name / kit.table_corner(corner) / f"{short_name(name)}.npz"


def load(kit_name, corner, device, root=None):
    """The table of a device of a kit at a corner."""
    path = table_path(kit_name, corner, device, root)
    if not path.is_file():
        raise TableError(f"no table {path}; build it with `wingspan tables --kit {kit_name} --corner {corner}`")
    return Table.load(path)


class Table:
    """One device's table at one corner, answered by interpolation as pygmid's lookup does."""

    def __init__(self, header, arrays, source="table"):
        self.header = header
        self.source = source
        try:
            self.grids = {axis: np.asarray(header["grids"][GRID_KEYS[axis]], dtype=float) for axis in AXES}
            self.width = float(header["w_um"])
            self.least_l = float(header["least_l_um"])
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{source}: header lacks {error}") from error
        shape = tuple(len(self.grids[axis]) for axis in AXES)
        for axis in AXES:
            grid = self.grids[axis]
            if grid.ndim != 1 or len(grid) < 2 or np.any(np.diff(grid) <= 0):
                raise TableError(f"{source}: grid {axis} is not a rising list of two or more values")
        self._segments(header.get("l_bins"), source)
        self.refused = self._refusals()
        # Interpolate positive quantities on their logarithm, because they grow exponentially in weak inversion
        self.logarithmic = {}
        self.data = {}
        for quantity in QUANTITIES:
            if quantity not in arrays:
                raise TableError(f"{source}: quantity {quantity} is missing")
            values = np.asarray(arrays[quantity], dtype=float)
            if values.shape != shape:
                raise TableError(f"{source}: {quantity} has shape {values.shape}, the grids need {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{source}: {quantity} holds values that are not finite")
            if quantity == "gm":
                # Hold gm at 1% of ID where leakage of an off device turns it negative, so log(gm/ID) stays defined
                values = np.maximum(values, GM_FLOOR * np.asarray(arrays["id"], dtype=float))
            positive = bool(np.all(values > 0))
            self.logarithmic[quantity] = positive
            self.data[quantity] = np.log(values) if positive else values
        for quantity in ("id", "gm"):
            if not self.logarithmic[quantity]:
                raise TableError(f"{source}: {quantity} is not positive everywhere, so gm/ID is undefined")
        # Keep log(gm/ID) apart, because the inverse lookup searches it
        self.log_gm_id = self.data["gm"] - self.data["id"]

    @classmethod
    def load(cls, path):
        try:
            with np.load(path, allow_pickle=False) as data:
                header = json.loads(str(data["header"]))
                arrays = {quantity: data[quantity] for quantity in QUANTITIES if quantity in data}
        except FileNotFoundError as error:
            raise TableError(f"no table {path}") from error
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
            raise TableError(f"table {path} is unreadable: {type(error).__name__}: {error}") from error
        return cls(header, arrays, source=str(path))

    def _segments(self, bins, source):
        """Split the L grid into the model bins, each a run of grid points that no interpolation leaves."""
        grid = self.grids["L"]
        if bins is None:
            bins = [[float(grid[0]), None]]
        try:
            edges = [(float(low), math.inf if high is None else float(high)) for low, high in bins]
        except (TypeError, ValueError) as error:
            raise TableError(f"{source}: header's l_bins is not a list of [lmin, lmax] pairs") from error
        lows, firsts, counts = [], [], []
        for low, high in edges:
            inside = np.flatnonzero((grid >= low) & (grid < high))
            if not len(inside):
                continue
            lows.append(low)
            firsts.append(int(inside[0]))
            counts.append(len(inside))
        if not lows or sum(counts) != len(grid):
            raise TableError(f"{source}: header's l_bins do not cover the L grid of {grid[0]:g} to {grid[-1]:g} um")
        self.bins = edges
        self.segment_low = np.array(lows)
        self.segment_first = np.array(firsts)
        self.segment_count = np.array(counts)
        self.log_length = np.log(grid)

    def _refusals(self):
        """The kit's refused L ranges of this device and corner."""
        kit = kits.KITS.get(self.header.get("kit"))
        if kit is None:
            return []
        key = self.header.get("device_key")
        corner = self.header.get("corner")
        return [entry for entry in kit.refusals if entry.device_key == key and corner in entry.corners]

    def __repr__(self):
        return f"Table({self.header.get('kit')}, {self.header.get('corner')}, {self.header.get('device')})"

    # Axis weights

    def _locate(self, axis, values):
        grid = self.grids[axis]
        values = np.asarray(values, dtype=float)
        if axis == "L":
            below = values < self.least_l - TOLERANCE
            if np.any(below):
                raise LookupRangeError(f"{self.header['device']}: L = {values[below].flat[0]:g} um is below its least L "
                                       f"of {self.least_l:g} um")
        outside = (values < grid[0] - TOLERANCE) | (values > grid[-1] + TOLERANCE) | ~np.isfinite(values)
        if np.any(outside):
            raise LookupRangeError(f"{self.header['device']} at {self.header['corner']}: {axis} = {values[outside].flat[0]:g} "
                                   f"is outside the table's grid of {grid[0]:g} to {grid[-1]:g}")
        if axis == "L":
            for entry in self.refused:
                inside = (values > entry.low) & (values < entry.high)
                if np.any(inside):
                    raise LookupRangeError(f"{self.header['device']} at {self.header['corner']}: L = {values[inside].flat[0]:g} um "
                                           f"is in the refused range {entry.low:g} < L < {entry.high:g} um, where {entry.reason}")
        return np.clip(np.searchsorted(grid, values, side="right") - 1, 0, len(grid) - 2)

    def _length_stencil(self, values):
        """Cubic weights in log L over the four nearest grid points of each value's own bin: (first index, weights)."""
        grid = self.grids["L"]
        values = np.asarray(values, dtype=float).reshape(-1)
        cell = self._locate("L", values)
        segment = np.clip(np.searchsorted(self.segment_low, values, side="right") - 1, 0, len(self.segment_low) - 1)
        first = self.segment_first[segment]
        count = self.segment_count[segment]
        nodes = np.minimum(LENGTH_NODES, count)
        cell = np.clip(cell, first, first + np.maximum(count - 2, 0))
        start = np.clip(cell - (LENGTH_NODES // 2 - 1), first, first + count - nodes)
        width = min(LENGTH_NODES, len(grid))
        base = np.clip(start, 0, len(grid) - width)
        weights = np.zeros((len(values), width))
        at = np.log(values)
        for size in np.unique(nodes):
            rows = np.flatnonzero(nodes == size)
            if size == 1:
                found = np.ones((len(rows), 1))
            else:
                found = _lagrange(self.log_length[start[rows, None] + np.arange(size)[None, :]], at[rows])
            offset = start[rows] - base[rows]
            for node in range(size):
                weights[rows, offset + node] = found[:, node]
        return base, weights

    def _stencil(self, axis, values, nodes):
        """Lagrange weights of the nodes around each value: (start index, weights of shape (N, nodes))."""
        grid = self.grids[axis]
        start, points = _nodes(grid, self._locate(axis, values), nodes)
        return start, _lagrange(points, np.asarray(values, dtype=float).reshape(-1))

    def _combined(self, located):
        """Flat indices and weights of every combination of the given axis stencils: arrays of shape (N, K)."""
        index = 0
        weight = 1.0
        for axis, (start, weights) in located:
            stride = int(np.prod([len(self.grids[other]) for other in AXES[AXES.index(axis) + 1:]]))
            offsets = (start[:, None] + np.arange(weights.shape[1])[None, :]) * stride
            index = (np.asarray(index)[..., None] + offsets[:, None, :] if np.ndim(index) else offsets)
            weight = (np.asarray(weight)[..., None] * weights[:, None, :] if np.ndim(weight) else weights)
            index = index.reshape(len(start), -1)
            weight = weight.reshape(len(start), -1)
        return index, weight

    def _curves(self, quantities, length, vds, vsb):
        """Each quantity against the VGS grid, interpolated in L, VSB and VDS: arrays of shape (N, VGS).

        L is interpolated by a cubic in log L inside the model bin of each value, and VSB, VDS and VGS by cubic
        Lagrange polynomials through the four nearest grid points.
        """
        located = [("L", self._length_stencil(length)), ("VSB", self._stencil("VSB", vsb, 4)),
                   ("VDS", self._stencil("VDS", vds, 4))]
        index, weight = self._combined(located)
        count = len(self.grids["VGS"])
        index = index // count
        curves = {}
        for quantity in quantities:
            data = self.log_gm_id if quantity == "log_gm_id" else self.data[quantity]
            rows = data.reshape(-1, count)[index]
            curves[quantity] = np.einsum("nk,nkg->ng", weight, rows)
        return curves

    def _points(self, quantities, length, vds, vsb, vgs):
        """Each quantity at the given biases, interpolated on all four axes at once."""
        located = [("L", self._length_stencil(length)), ("VSB", self._stencil("VSB", vsb, 4)),
                   ("VDS", self._stencil("VDS", vds, 4)), ("VGS", self._stencil("VGS", vgs, 4))]
        index, weight = self._combined(located)
        return {quantity: np.einsum("nk,nk->n", weight, self.data[quantity].reshape(-1)[index]) for quantity in quantities}

    def thermal_voltage(self):
        return BOLTZMANN * (float(self.header["temp"]) + 273.15) / CHARGE

    def _physical(self, ratio):
        """log(gm/ID) with points above 1/UT masked, because no device beats that bound and leakage can fake it."""
        return np.where(ratio > -np.log(self.thermal_voltage()), -np.inf, ratio)

    def peak_gm_id(self, L, VDS, VSB=0.0):
        """The highest gm/ID on the VGS grid at each bias, leakage artefacts above 1/UT left out."""
        arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (L, VDS, VSB)))
        shape = arrays[0].shape
        length, vds, vsb = (array.reshape(-1) for array in arrays)
        ratio = self._physical(self._curves(("log_gm_id",), length, vds, vsb)["log_gm_id"])
        peak = np.exp(ratio.max(axis=1))
        return peak.reshape(shape) if shape else float(peak[0])

    def _vgs_at_gm_id(self, ratio, gm_id):
        """VGS where gm/ID meets the target, on the side above gm/ID's peak; ratio holds log(gm/ID) curves."""
        target = np.asarray(gm_id, dtype=float)
        if np.any(~np.isfinite(target)) or np.any(target <= 0):
            raise LookupRangeError(f"GM_ID must be positive and finite, not {target[~(target > 0)].flat[0]:g}")
        wanted = np.log(target)
        count = ratio.shape[1]
        ratio = self._physical(ratio)
        peak = np.argmax(ratio, axis=1)
        columns = np.arange(count - 1)[None, :]
        finite = np.isfinite(ratio)
        crossing = ((columns >= peak[:, None]) & finite[:, :-1] & finite[:, 1:]
                    & (ratio[:, :-1] >= wanted[:, None]) & (ratio[:, 1:] <= wanted[:, None]))
        found = crossing.any(axis=1)
        if not np.all(found):
            row = int(np.flatnonzero(~found)[0])
            reach = ratio[row, peak[row]:]
            reach = reach[np.isfinite(reach)]
            raise LookupRangeError(f"{self.header['device']} at {self.header['corner']}: GM_ID = {target[row]:g} is outside "
                                   f"the reach of {np.exp(reach.min()):.3g} to {np.exp(reach.max()):.3g} at this L, VDS and VSB")
        index = np.argmax(crossing, axis=1)
        grid = self.grids["VGS"]
        # Bisect inside the grid cell on the same cubic that answers a VGS lookup, so both agree
        low = grid[index].copy()
        high = grid[index + 1].copy()
        start, points = _nodes(grid, index, 4)
        values = ratio[np.arange(len(index))[:, None], start[:, None] + np.arange(points.shape[1])[None, :]]
        # Fall back to a straight line in a cell whose stencil holds a masked point
        straight = ~np.all(np.isfinite(values), axis=1)
        ends = ratio[np.arange(len(index)), index], ratio[np.arange(len(index)), index + 1]
        values = np.where(np.isfinite(values), values, 0.0)
        for _ in range(30):
            middle = (low + high) / 2
            fraction = (middle - grid[index]) / (grid[index + 1] - grid[index])
            cubic = np.einsum("nk,nk->n", _lagrange(points, middle), values)
            estimate = np.where(straight, ends[0] + fraction * (ends[1] - ends[0]), cubic)
            above = estimate > wanted
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
        return (low + high) / 2

    def curve(self, quantity, L, VDS, VSB=0.0):
        """One quantity at every point of the VGS grid, at one L, VDS and VSB."""
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity {quantity!r}; the quantities are {', '.join(QUANTITIES)}")
        values = self._curves((quantity,), np.atleast_1d(float(L)), np.atleast_1d(float(VDS)), np.atleast_1d(float(VSB)))
        values = values[quantity][0]
        return np.exp(values) if self.logarithmic[quantity] else values

    def values(self, L, VDS, VSB=0.0, VGS=0.0, quantities=QUANTITIES):
        """Several quantities at the same biases from one interpolation: a dict of floats or arrays."""
        arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (L, VDS, VSB, VGS)))
        shape = arrays[0].shape
        length, vds, vsb, vgs = (array.reshape(-1) for array in arrays)
        unknown = [name for name in quantities if name not in QUANTITIES]
        if unknown:
            raise TableError(f"unknown quantity {unknown[0]!r}; the quantities are {', '.join(QUANTITIES)}")
        found = self._points(list(quantities), length, vds, vsb, vgs)
        for quantity in found:
            if self.logarithmic[quantity]:
                found[quantity] = np.exp(found[quantity])
            found[quantity] = found[quantity].reshape(shape) if shape else float(found[quantity][0])
        return found

    def lookup(self, expression, L, VDS, VSB=0.0, VGS=None, GM_ID=None):
        """A quantity or ratio at L, VDS, VSB and either VGS or GM_ID, vectorised over all arguments.

        expression is a name (ID, GM, GDS, GMB, CGG, CGS, CGD, CDD, VTH, VDSAT, FT, VGS, W, L) or a ratio of
        two such names joined by an underscore (GM_ID, GM_GDS, ID_W, GM_CGG). Voltages are magnitudes.
        """
        if (VGS is None) == (GM_ID is None):
            raise TableError("give either VGS or GM_ID")
        terms = _parse(expression)
        given = VGS if GM_ID is None else GM_ID
        arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (L, VDS, VSB, given)))
        shape = arrays[0].shape
        length, vds, vsb, given = (array.reshape(-1) for array in arrays)
        needed = sorted({name.lower() for name in terms if name.lower() in QUANTITIES} | {"gm", "id"}
                        | ({"cgg"} if "FT" in terms else set()))
        if GM_ID is None:
            vgs = given
            values = self._points(needed, length, vds, vsb, vgs)
        else:
            # Build each distinct gm/ID curve once, because a sizer often asks many targets at one L and bias
            biases, inverse = np.unique(np.stack([length, vds, vsb], axis=1), axis=0, return_inverse=True)
            curves = self._curves(("log_gm_id",), biases[:, 0], biases[:, 1], biases[:, 2])["log_gm_id"]
            vgs = self._vgs_at_gm_id(curves[inverse.reshape(-1)], given)
            values = self._points(needed, length, vds, vsb, vgs)
        for quantity in list(values):
            if self.logarithmic[quantity]:
                values[quantity] = np.exp(values[quantity])
        known = {name.upper(): value for name, value in values.items()}
        known.update({"VGS": vgs, "VDS": vds, "VSB": vsb, "L": length, "W": np.full_like(vgs, self.width)})
        if "FT" in terms:
            known["FT"] = known["GM"] / (2 * np.pi * known["CGG"])
        result = known[terms[0]]
        if len(terms) == 2:
            result = result / known[terms[1]]
        return result.reshape(shape) if shape else float(result[0])


def _nodes(grid, index, nodes):
    """The first node and the node positions of the stencil around each grid cell."""
    nodes = min(nodes, len(grid))
    start = np.clip(index - (nodes // 2 - 1), 0, len(grid) - nodes)
    return start, grid[start[:, None] + np.arange(nodes)[None, :]]


def _lagrange(points, at):
    """Lagrange weights of each row's nodes at one position a row: shape (N, nodes)."""
    at = np.asarray(at, dtype=float).reshape(-1)
    count = points.shape[1]
    # Build all products at once for a few rows, where numpy's call overhead dominates, and node by node for many
    if len(at) <= SMALL_BATCH:
        diagonal = np.arange(count)
        numerator = np.repeat((at.reshape(-1, 1) - points)[:, None, :], count, axis=1)
        numerator[:, diagonal, diagonal] = 1.0
        denominator = points[:, :, None] - points[:, None, :]
        denominator[:, diagonal, diagonal] = 1.0
        return numerator.prod(axis=2) / denominator.prod(axis=2)
    columns = [points[:, node] for node in range(count)]
    differences = [at - column for column in columns]
    weights = np.empty_like(points)
    for node in range(count):
        numerator = np.ones_like(at)
        denominator = np.ones_like(at)
        for other in range(count):
            if other != node:
                numerator *= differences[other]
                denominator *= columns[node] - columns[other]
        weights[:, node] = numerator / denominator
    return weights


NAMES = {name.upper() for name in QUANTITIES} | {"FT", "VGS", "VDS", "VSB", "W", "L"}


def _parse(expression):
    text = str(expression).strip().upper()
    if text in NAMES:
        return [text]
    parts = text.split("_")
    # Join names that contain no underscore, so GM_ID splits into GM and ID
    if len(parts) == 2 and all(part in NAMES for part in parts):
        return parts
    if not re.fullmatch(r"[A-Z_]+", text):
        raise TableError(f"cannot read the expression {expression!r}")
    raise TableError(f"unknown expression {expression!r}; use one of {', '.join(sorted(NAMES))} or a ratio such as GM_ID")
