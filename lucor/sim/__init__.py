from .runner import (Deck, Result, SimulationError, run_decks, run_deck_cached,  # noqa: F401
                     model_include, default_cache_dir, render_template, ngspice_version)
