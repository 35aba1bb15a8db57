"""Tintune behavioural model: its equations, parameter files and the fit from block runs."""
