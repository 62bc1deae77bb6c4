"""Lilkeep bench measurements."""
