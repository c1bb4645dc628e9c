"""Comparator benches: deck writer and the figures read from their waveforms."""
