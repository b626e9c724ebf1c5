"""SNEL regulator: measurements and loop model."""
