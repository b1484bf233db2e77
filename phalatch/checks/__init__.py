"""Checks run on extracted views of a block."""
