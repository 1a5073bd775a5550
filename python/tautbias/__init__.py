"""Measurement scripts that turn tautbias bench raw files into sign-off figures."""
