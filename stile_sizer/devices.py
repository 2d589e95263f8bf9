import functools
import threading
from pathlib import Path

import numpy as np

from . import fit, tables

# Grid edges are compared with this margin, so a point computed as VDD + 0.1 V still lies inside.
EDGE = 1e-9


class OutsideError(tables.TableError):
    pass


class Linear:
    """Trilinear interpolation in layers of arrays, every layer sampled on the same grid of three axes.

    scipy's RegularGridInterpolator spends about 0.3 ms on each call, which would dominate the solver's batches,
    so the interpolation is written out here. Each point names its layer, so one call serves a batch that mixes
    devices, sizes and corners."""

    def __init__(self, axes, count):
        self.axes = [np.asarray(axis, dtype=float) for axis in axes]
        if len(self.axes) != 3:
            raise tables.TableError(f"a grid of {len(self.axes)} axes, the interpolation needs three")
        self.widths = [np.diff(axis) for axis in self.axes]
        shape = tuple(len(axis) for axis in self.axes)
        self.count, self.size = count, int(np.prod(shape))
        self.strides = [int(np.prod(shape[dimension + 1:])) for dimension in range(3)]
        self.offsets = np.array([np.dot(corner, self.strides) for corner in np.ndindex(2, 2, 2)])
        self.store = np.empty((0, count))
        self.layers = 0

    def add(self, *arrays):
        """Append one layer and return its number. The store doubles when full, so appends cost little."""
        values = np.stack([np.asarray(array, dtype=float) for array in arrays], axis=-1).reshape(-1, self.count)
        if len(values) != self.size:
            raise tables.TableError(f"a layer of {len(values)} points does not fit a grid of {self.size}")
        start = self.layers * self.size
        if start + self.size > len(self.store):
            grown = np.empty((max(2 * len(self.store), start + self.size), self.count))
            grown[:start] = self.store[:start]
            self.store = grown
        self.store[start:start + self.size] = values
        self.layers += 1
        return self.layers - 1

    def __call__(self, layers, first, second, third, slopes=False):
        """[array, point] values at the points, each in the layer that layers names. Where slopes is true,
        [value or derivative along the first, second or third axis, array, point]."""
        shape = np.shape(first)
        base, fractions, widths = np.ravel(layers) * self.size, [], []
        for axis, spans, values, stride in zip(self.axes, self.widths, (first, second, third), self.strides):
            values = np.ravel(values)
            cell = np.searchsorted(axis, values, side="right") - 1
            np.minimum(np.maximum(cell, 0, out=cell), len(axis) - 2, out=cell)
            base = base + cell * stride
            width = spans[cell][:, None]
            fractions.append((values[:, None] - axis[cell][:, None]) / width)
            widths.append(width)
        cube = self.store[base[:, None] + self.offsets].reshape(-1, 2, 2, 2, self.count)

        # one axis at a time, each lerp halving the corners
        along_first = cube[:, 1] - cube[:, 0]
        square = cube[:, 0] + fractions[0][:, :, None, None] * along_first
        along_second = square[:, 1] - square[:, 0]
        line = square[:, 0] + fractions[1][:, :, None] * along_second
        along_third = line[:, 1] - line[:, 0]
        value = line[:, 0] + fractions[2] * along_third
        if not slopes:
            return value.T.reshape(self.count, *shape)

        first_line = along_first[:, 0] + fractions[1][:, :, None] * (along_first[:, 1] - along_first[:, 0])
        by_first = (first_line[:, 0] + fractions[2] * (first_line[:, 1] - first_line[:, 0])) / widths[0]
        by_second = (along_second[:, 0] + fractions[2] * (along_second[:, 1] - along_second[:, 0])) / widths[1]
        by_third = along_third / widths[2]
        found = np.stack((value, by_first, by_second, by_third)).transpose(0, 2, 1)
        return found.reshape(4, self.count, *shape)


class Pool:
    """Every device, size and corner tabled on one grid that the solver has asked for, as layers of one store.

    The channel current is the fitted subthreshold law times a correction interpolated from the table. Where the
    table's channel current lies above its floor the correction is the table's own ratio to the law, so the
    table's values come back at every grid point and above threshold the current follows the table. Below
    the floor the correction is zero and the law alone carries the current. The junction, gate and GIDL
    currents of each terminal are interpolated from the table."""

    def __init__(self, grid):
        self.axes = (np.array(grid.vsb), np.array(grid.vds), np.array(grid.vgs))
        self.values = Linear(self.axes, 4)
        self.names, self.laws = [], np.empty((0, 8))
        self.lock = threading.Lock()

    def add(self, table, index, size_fit, name):
        """Append the layer of one size of a table and return its number. Verification solves its corners in
        threads, so layers are appended under a lock."""
        with self.lock:
            return self.append(table, index, size_fit, name)

    def append(self, table, index, size_fit, name):
        grid = table.grid
        ich = fit.channel(table)[index]
        vgs, vds, vsb = fit.mesh(grid)
        trusted = fit.reliable(table)[index] & (vds > 0)
        correction = np.zeros(grid.shape)
        correction[trusted] = np.log(ich[trusted]) - fit.law(size_fit, vgs, vds, vsb, table.temp)[trusted]

        # At Vds = 0 the law and the channel both vanish, so the correction there is taken from the next Vds.
        correction[:, 0, :] = correction[:, 1, :]

        # The source's junction, gate and GIDL current is that at Vds = 0, stored along every Vds so that one
        # interpolation serves all four arrays.
        source = np.broadcast_to(table.currents["source"][index, :, :1, :], grid.shape)
        layer = self.values.add(correction, table.currents["drain"][index] - ich, table.currents["gate"][index],
                                source)
        self.names.append(name)
        self.laws = np.concatenate([self.laws, [fit.constants(size_fit, table.temp)]])
        return layer

    def check(self, layers, vgs, vds, vsb):
        for name, values, axis in (("Vgs", vgs, self.axes[2]), ("Vds", vds, self.axes[1]),
                                   ("Vsb", vsb, self.axes[0])):
            if values.size and axis[0] - EDGE <= values.min() and values.max() <= axis[-1] + EDGE:
                continue
            outside = (values < axis[0] - EDGE) | (values > axis[-1] + EDGE)
            if np.any(outside):
                index = int(np.flatnonzero(outside)[0])
                error = OutsideError(f"{self.names[int(np.ravel(layers)[index])]}: {name} "
                                     f"{np.ravel(values)[index]:g} V lies outside the table's "
                                     f"{axis[0]:g} to {axis[-1]:g} V")
                error.index = index
                raise error
        return [np.minimum(np.maximum(values, axis[0]), axis[-1])
                for values, axis in zip((vsb, vds, vgs), self.axes)]

    def terminals(self, layers, vgs, vds, vsb, shift=0.0, slopes=False):
        """(drain, gate, source) currents in each device's own sense, with VT raised by shift, for points that
        each name their layer. Where slopes is true, also [terminal, Vgs Vds Vsb] derivatives of those currents.

        The shift is applied as an offset of the gate voltage, so it moves the junction, gate and GIDL currents
        of the tables along with the channel."""
        vsb, vds, vgs = self.check(layers, vgs - shift, vds, vsb)
        law = self.laws[layers]
        numbers = [law[..., field] for field in range(law.shape[-1])]
        if not slopes:
            correction, drain, gate, source = self.values(layers, vsb, vds, vgs)
            gate_term, drain_factor = fit.law_terms(numbers, vgs, vds, vsb)
            channel = np.exp(gate_term + correction) * drain_factor
            return channel + drain, gate, source - channel

        # the table's axes are Vsb, Vds and Vgs, and the slopes are returned by Vgs, Vds and Vsb
        found = self.values(layers, vsb, vds, vgs, slopes=True)
        (correction, drain, gate, source), along = found[0], found[:0:-1]
        gate_term, drain_factor, per_gate, per_body, per_drain = fit.law_terms(numbers, vgs, vds, vsb, slopes=True)
        scale = np.exp(gate_term + correction)
        channel = scale * drain_factor
        channel_slopes = np.stack((channel * (per_gate + along[0, 0]), channel * along[1, 0] + scale * per_drain,
                                   channel * (per_body + along[2, 0])))
        slopes_of = np.stack((channel_slopes + along[:, 1], along[:, 2], along[:, 3] - channel_slopes))
        return (channel + drain, gate, source - channel), slopes_of


POOLS = {}
POOLS_LOCK = threading.Lock()


def pool(grid):
    """The one pool of a grid, made under a lock, since threads that each make one would split its layers."""
    with POOLS_LOCK:
        if grid not in POOLS:
            POOLS[grid] = Pool(grid)
        return POOLS[grid]


class Device:
    """Currents of one tabled size of one device at one corner, a layer of the pool of its table's grid."""

    def __init__(self, table, index, size_fit):
        self.table, self.fit = table, size_fit
        self.w, self.l = float(table.w[index]), float(table.l[index])
        self.name = f"{table.name} W {self.w:g} L {self.l:g} um"
        self.pool = pool(table.grid)
        self.layer = self.pool.add(table, index, size_fit, self.name)

    def terminals(self, vgs, vds, vsb, shift=0.0):
        """(drain, gate, source) currents in the device's own sense, with VT raised by shift."""
        layers, vgs, vds, vsb, shift = np.broadcast_arrays(
            self.layer, *(np.asarray(value, dtype=float) for value in (vgs, vds, vsb, shift)))
        return self.pool.terminals(layers, vgs, vds, vsb, shift)

    def current(self, vgs, vds, vsb, terminal="drain"):
        """Current into the terminal in the device's own sense: for a p-channel device every voltage and current
        is reversed, so positive Vgs turns either device on and the drain current is then positive."""
        if terminal not in tables.TERMINALS:
            raise ValueError(f"unknown terminal {terminal!r}, the terminals are {', '.join(tables.TERMINALS)}")
        found = self.terminals(vgs, vds, vsb)[tables.TERMINALS.index(terminal)]
        return found if found.shape else float(found)


@functools.cache
def table_of(kit, device_name, corner, folder):
    return tables.find(kit, device_name, corner, Path(folder))


@functools.cache
def device(kit, device_name, w, l, corner, folder=tables.TABLES):
    kit.model(device_name)
    table = table_of(kit, device_name, corner, str(folder))
    index = table.index(w, l)
    return Device(table, index, fit.load(table)[index])


def current(kit, device_name, w, l, corner, vgs, vds, vsb, terminal="drain", folder=tables.TABLES):
    """The solver's one query: the current of a device and size at a corner, from the tables in folder."""
    return device(kit, device_name, float(w), float(l), corner, str(folder)).current(vgs, vds, vsb, terminal)
