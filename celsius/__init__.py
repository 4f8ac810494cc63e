"""Celsius-Ladder measurement code and model (product code, with tests under tests/)."""
