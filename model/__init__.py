"""Incaline's behavioural model and the measurements of its benches."""
