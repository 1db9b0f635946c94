"""Measurement and model code of the fenbeam phase shifter."""
