"""Gunbiq measurements shared by the benches, the production trim and the model."""
