"""Measurement code of the ISARO receiver benches."""
