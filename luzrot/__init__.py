"""Luzrot RTWO macro: measurement and model code."""
