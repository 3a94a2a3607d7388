"""Errors shared by the parts of Lucor that fill templates."""
from __future__ import annotations


class TemplateError(KeyError):
    """A netlist or deck template has a placeholder no value was given for
    (or a value no placeholder uses); names the template and the placeholder.
    A KeyError for callers that catch one, printed as plain text."""

    def __str__(self) -> str:
        return str(self.args[0]) if self.args else ""
