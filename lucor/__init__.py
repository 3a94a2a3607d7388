"""Lucor: transistor-level characterisation of a small sky130 cell set."""
__version__ = "0.1.0"
