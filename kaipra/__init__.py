"""Bench-side measurement code of the KAIPRA receive slice."""
