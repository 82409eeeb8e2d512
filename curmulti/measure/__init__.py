"""Bench post scripts of curmulti."""
