"""Measurement code for the arobridgesar converter."""
