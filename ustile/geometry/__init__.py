"""The geometric check of a test cell: centroid, dummies, the pnp unit's place and ring closure, from its GDS."""

from ustile.geometry.check import run

__all__ = ["run"]
