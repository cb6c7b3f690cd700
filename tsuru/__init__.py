"""Measurements of the Tsuru column benches."""
