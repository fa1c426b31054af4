"""Behavioural model of the sugdsm loop and the block runs that feed it."""
