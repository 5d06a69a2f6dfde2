"""Measurement and fit code of the dontdroop reconstruction filter."""
