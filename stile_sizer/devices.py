import functools
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import fit, kits, tables

# Grid edges are compared with this margin, so a point computed as VDD + 0.1 V still lies inside.
EDGE = 1e-9


class OutsideError(tables.TableError):
    pass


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
        axes = (np.array(grid.vsb), np.array(grid.vds), np.array(grid.vgs))

        ich = fit.channel(table)[index]
        vgs, vds, vsb = fit.mesh(grid)
        trusted = fit.reliable(table)[index] & (vds > 0)
        correction = np.zeros(grid.shape)
        correction[trusted] = np.log(ich[trusted]) - fit.law(size_fit, vgs, vds, vsb, table.temp)[trusted]

        # At Vds = 0 the law and the channel both vanish, so the correction there is taken from the next Vds.
        correction[:, 0, :] = correction[:, 1, :]

        source_zero = table.currents["source"][index, :, 0, :]
        self.correction = RegularGridInterpolator(axes, correction)
        self.drain_parasitic = RegularGridInterpolator(axes, table.currents["drain"][index] - ich)
        self.gate = RegularGridInterpolator(axes, table.currents["gate"][index])
        self.source_parasitic = RegularGridInterpolator((axes[0], axes[2]), source_zero)

    def check(self, vgs, vds, vsb):
        grid = self.table.grid
        for name, values, axis in (("Vgs", vgs, grid.vgs), ("Vds", vds, grid.vds), ("Vsb", vsb, grid.vsb)):
            outside = (values < axis[0] - EDGE) | (values > axis[-1] + EDGE)
            if np.any(outside):
                value = values[outside].flat[0]
                raise OutsideError(f"{self.name}: {name} {value:g} V lies outside the table's "
                                   f"{axis[0]:g} to {axis[-1]:g} V")
        return [np.clip(values, axis[0], axis[-1]) for values, axis in ((vsb, grid.vsb), (vds, grid.vds),
                                                                         (vgs, grid.vgs))]

    def channel(self, vgs, vds, vsb):
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        vsb_in, vds_in, vgs_in = self.check(vgs, vds, vsb)
        points = np.stack([vsb_in, vds_in, vgs_in], axis=-1)
        logarithm = fit.law(self.fit, vgs_in, vds_in, vsb_in, self.table.temp) + self.correction(points)
        return np.exp(logarithm), points

    def current(self, vgs, vds, vsb, terminal="drain"):
        """Current into the terminal in the device's own sense: for a p-channel device every voltage and current
        is reversed, so positive Vgs turns either device on and the drain current is then positive."""
        if terminal not in tables.TERMINALS:
            raise ValueError(f"unknown terminal {terminal!r}, the terminals are {', '.join(tables.TERMINALS)}")
        shape = np.broadcast(*(np.asarray(value) for value in (vgs, vds, vsb))).shape
        channel, points = self.channel(vgs, vds, vsb)
        channel, points = channel.reshape(-1), points.reshape(-1, 3)
        if terminal == "drain":
            found = channel + self.drain_parasitic(points)
        elif terminal == "gate":
            found = self.gate(points)
        else:
            found = -channel + self.source_parasitic(points[:, [0, 2]])
        found = found.reshape(shape)
        return found if shape else float(found)


@functools.cache
def device(kit_name, device_name, w, l, corner, folder=tables.TABLES):
    chosen = kits.kit(kit_name)
    chosen.model(device_name)
    table = tables.find(kit_name, device_name, corner, Path(folder))
    index = table.index(w, l)
    return Device(table, index, fit.load(table)[index])


def current(kit_name, device_name, w, l, corner, vgs, vds, vsb, terminal="drain", folder=tables.TABLES):
    """The solver's one query: the current of a device and size at a corner, from the tables in folder."""
    return device(kit_name, device_name, float(w), float(l), corner, str(folder)).current(vgs, vds, vsb, terminal)
