"""Measurement, simulator and trim code of the lna915 benches."""

from .measure import MeasureError
from .runner import Ngspice, NgspiceError
from .trim import TrimError, TrimResult, trim

__all__ = ["MeasureError", "Ngspice", "NgspiceError", "TrimError", "TrimResult", "trim"]
