"""Blocks of the multiplier."""
