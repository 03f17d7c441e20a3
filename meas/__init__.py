"""Measurement code for the holdpll benches."""
