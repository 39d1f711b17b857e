"""Measurement and model code of the ALFOS Hall-plate readout."""
