"""Measurements of the Bealoop benches."""
