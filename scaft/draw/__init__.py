from .cell import Cell, DrawError

__all__ = ["Cell", "DrawError"]
