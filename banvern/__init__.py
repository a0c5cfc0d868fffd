"""Measurement code for the Banvern benches."""
