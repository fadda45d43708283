"""Measurement code for the romtia benches."""
