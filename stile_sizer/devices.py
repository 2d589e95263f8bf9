import functools
from pathlib import Path

import numpy as np

from . import fit, tables

# Grid edges are compared with this margin, so a point computed as VDD + 0.1 V still lies inside.
EDGE = 1e-9


class OutsideError(tables.TableError):
    pass


class Linear:
    """Multilinear interpolation of one or more arrays sampled on the same rectilinear grid.

    scipy's RegularGridInterpolator spends about 0.3 ms on each call, which would dominate the solver's batches
    of a few dozen points, so the interpolation is written out here."""

    def __init__(self, axes, *arrays):
        self.axes = [np.asarray(axis, dtype=float) for axis in axes]
        values = np.stack([np.asarray(array, dtype=float) for array in arrays], axis=-1)
        self.count = values.shape[-1]
        self.flat = values.reshape(-1, self.count)
        self.strides = [int(np.prod(values.shape[dimension + 1:-1])) for dimension in range(len(self.axes))]
        self.offsets = np.array([np.dot(corner, self.strides) for corner in np.ndindex(*(2,) * len(self.axes))])

    def __call__(self, *coordinates):
        shape = np.shape(coordinates[0])
        base, weights = 0, None
        for axis, values, stride in zip(self.axes, coordinates, self.strides):
            values = np.ravel(values)
            cell = np.searchsorted(axis, values, side="right") - 1
            np.minimum(np.maximum(cell, 0, out=cell), len(axis) - 2, out=cell)
            base = base + cell * stride
            fraction = (values - axis[cell]) / (axis[cell + 1] - axis[cell])
            pair = np.stack((1 - fraction, fraction), axis=1)
            weights = pair if weights is None else (weights[:, :, None] * pair[:, None, :]).reshape(len(values), -1)
        corners = self.flat[base[:, None] + self.offsets]
        found = (weights[:, :, None] * corners).sum(axis=1)
        return found.T.reshape(self.count, *shape)


class Device:
    """Currents of one tabled size of one device at one corner.

    The channel current is the fitted subthreshold law times a correction interpolated from the table. Where the
    table's channel current lies above its floor the correction is the table's own ratio to the law, so the
    table's values come back at every grid point and above threshold the current follows the table. Below
    the floor the correction is zero and the law alone carries the current. The junction, gate and GIDL
    currents of each terminal are interpolated from the table."""

    def __init__(self, table, index, size_fit):
        self.table, self.fit = table, size_fit
        self.w, self.l = float(table.w[index]), float(table.l[index])
        self.name = f"{table.name} W {self.w:g} L {self.l:g} um"
        grid = table.grid
        self.axes = (np.array(grid.vsb), np.array(grid.vds), np.array(grid.vgs))

        ich = fit.channel(table)[index]
        vgs, vds, vsb = fit.mesh(grid)
        trusted = fit.reliable(table)[index] & (vds > 0)
        correction = np.zeros(grid.shape)
        correction[trusted] = np.log(ich[trusted]) - fit.law(size_fit, vgs, vds, vsb, table.temp)[trusted]

        # At Vds = 0 the law and the channel both vanish, so the correction there is taken from the next Vds.
        correction[:, 0, :] = correction[:, 1, :]

        self.table_values = Linear(self.axes, correction, table.currents["drain"][index] - ich,
                                   table.currents["gate"][index])
        self.source_parasitic = Linear((self.axes[0], self.axes[2]), table.currents["source"][index, :, 0, :])

    def check(self, vgs, vds, vsb):
        for name, values, axis in (("Vgs", vgs, self.axes[2]), ("Vds", vds, self.axes[1]),
                                   ("Vsb", vsb, self.axes[0])):
            outside = (values < axis[0] - EDGE) | (values > axis[-1] + EDGE)
            if np.any(outside):
                index = int(np.flatnonzero(outside)[0])
                error = OutsideError(f"{self.name}: {name} {np.ravel(values)[index]:g} V lies outside the table's "
                                     f"{axis[0]:g} to {axis[-1]:g} V")
                error.index = index
                raise error
        return [np.clip(values, axis[0], axis[-1]) for values, axis in zip((vsb, vds, vgs), self.axes)]

    def terminals(self, vgs, vds, vsb, shift=0.0):
        """(drain, gate, source) currents in the device's own sense, with VT raised by shift.

        The shift is applied as an offset of the gate voltage, so it moves the junction, gate and GIDL currents
        of the tables along with the channel."""
        vgs, vds, vsb, shift = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                                     for value in (vgs, vds, vsb, shift)))
        vsb, vds, vgs = self.check(vgs - shift, vds, vsb)
        correction, drain, gate = self.table_values(vsb, vds, vgs)
        channel = np.exp(fit.law(self.fit, vgs, vds, vsb, self.table.temp) + correction)
        source = self.source_parasitic(vsb, vgs)[0]
        return channel + drain, gate, source - channel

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
