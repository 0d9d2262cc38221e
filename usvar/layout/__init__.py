"""Measurements of the drawn cells: extraction merge, tie distance, wiring balance and pictures."""
