"""The geometric check of a test cell: centroid, dummy count and ring closure, read from its GDS."""

from ustile.geometry.check import run

__all__ = ["run"]
