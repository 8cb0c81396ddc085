"""Cedfold measurement code."""
