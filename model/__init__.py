"""POISE-TILE loop model: linear (fc, pm, closed-loop responses) and edge-by-edge (numba)."""
