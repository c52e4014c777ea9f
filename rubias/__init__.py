"""Rubias measurement and model code."""
