"""Measurements on ngspice raw files for the Boaquell testbenches."""
