"""Stick compiler for agdomi row cells."""
