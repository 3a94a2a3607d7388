"""Independent SPICE reference deck family for the off-grid check.

See lucor/reference/deck.py (decks, API) and lucor/reference/measure.py
(measuring code); the step and numerics study is lucor/reference/STUDY.md.
"""
from .deck import (STEP_S, ReferenceDeckError, arc_decks, clkq_decks, driver_times, pwl_source,
                   reference_clkq, reference_timing)
from .measure import CrossingError, MeasureError, crossing, edge_timing, measure_deck

__all__ = ["STEP_S", "ReferenceDeckError", "arc_decks", "clkq_decks", "driver_times", "pwl_source",
           "reference_clkq", "reference_timing", "CrossingError", "MeasureError", "crossing",
           "edge_timing", "measure_deck"]
