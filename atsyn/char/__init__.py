"""Characterisation of the cells on their extracted netlists, into Liberty."""
