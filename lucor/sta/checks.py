"""Parse `report_checks -format json` output: the end of a path."""
from __future__ import annotations

import json

from .runner import StaError


def path_end(text: str, endpoint: str) -> dict:
    """The last pin of the first checked path: {pin, arrival, slew, ...}
    as OpenSTA wrote it (json: seconds, farads).  The path must end at
    `endpoint`."""
    try:
        checks = json.loads(text)["checks"]
        end = checks[0]["source_path"][-1]
    except (ValueError, KeyError, IndexError, TypeError) as e:
        raise StaError(f"report_checks json: no path in the output ({e!r})") from e
    if end.get("pin") != endpoint:
        raise StaError(f"report_checks json: path ends at {end.get('pin')}, not {endpoint}")
    return end
