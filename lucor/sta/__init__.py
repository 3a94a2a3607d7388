from .runner import StaError, run_sta, write_vars  # noqa: F401
