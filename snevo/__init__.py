"""Snevo: the ESILRO cold-start oscillator and the tool that sizes it."""
