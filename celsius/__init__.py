# ==========================================================================
# __init__.py: measurement code and model of Celsius-Ladder
# ==========================================================================
"""Celsius-Ladder measurement code and model (product code, with tests under tests/)."""
