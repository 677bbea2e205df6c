"""Measurements and model of the Nipcast readout slice."""
