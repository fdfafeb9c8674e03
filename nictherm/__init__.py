"""Nictherm bench scripts and the measurements they make."""
