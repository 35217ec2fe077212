"""Measurements for the smidge-baseband benches."""
