"""NITKA benches, measurements and loop model."""
