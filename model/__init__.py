"""Lilkeep analytic model."""
