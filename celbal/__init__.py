"""Celbal channel: measurement and model code."""
