"""Dootick two-step noise-shaping TDC: sizing tables, bench drivers and measurement."""
