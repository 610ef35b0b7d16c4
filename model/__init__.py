"""Behavioural models of the KAIPRA lane."""
