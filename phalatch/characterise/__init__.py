"""Figures that the benches' decks leave to Python, read from the waveforms they write."""
