"""DOORS SPDT switch: benches, measurements and trim search."""
