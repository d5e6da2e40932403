"""Behavioural model of the Gunbiq macro."""
