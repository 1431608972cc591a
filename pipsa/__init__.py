"""PIPSA design and measurement code."""
