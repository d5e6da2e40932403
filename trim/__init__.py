"""Gunbiq production trim: f0 code from the low-pass pole, then Q code from the band-pass width."""
