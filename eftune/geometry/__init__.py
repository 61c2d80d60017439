from eftune.geometry.shapes import Cell, Label, Rect

__all__ = ["Cell", "Label", "Rect"]
