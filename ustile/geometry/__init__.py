"""The geometric check of a test cell or a block cell: centroid, dummies, the pnp unit, devices and ring closure, from its GDS."""

from ustile.geometry.check import run

__all__ = ["run"]
