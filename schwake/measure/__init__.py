"""Measurement scripts run after the benches."""
